# file: comparator_dtc.mag
# check: lvs
# The layout's VDD and VSS ports exchange their indices (VDD becomes port 2, VSS port 1): only the
# order of the extracted cell's .subckt line changes.
prev == "VDD" && $1 == "port" { $2 = 2 } prev == "VSS" && $1 == "port" { $2 = 1 }
{ print; prev = ($1 ~ /^[fr]?label$/) ? $NF : "" }
