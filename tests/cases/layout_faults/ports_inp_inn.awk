# file: comparator_dtc.mag
# check: lvs
# The layout's INP and INN ports exchange their indices (INP becomes port 5, INN port 4): every
# device and wire as drawn, the names on the same metal, only the order of the extracted cell's
# .subckt line changes, so an instance connecting by position would take INN for INP.
prev == "INP" && $1 == "port" { $2 = 5 } prev == "INN" && $1 == "port" { $2 = 4 }
{ print; prev = ($1 ~ /^[fr]?label$/) ? $NF : "" }
