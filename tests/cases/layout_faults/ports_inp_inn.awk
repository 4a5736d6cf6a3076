# file: comparator_dtc.mag
# check: lvs
# The layout's INP and INN ports exchange their indices (read from the file): every
# device and wire as drawn, the names on the same metal, only the order of the extracted cell's
# .subckt line changes, so an instance connecting by position would take INN for INP.
BEGIN { a = "INP"; b = "INN" }
{ line[NR] = $0 }
$1 == "port" && (lab == a || lab == b) { at[lab] = NR; idx[lab] = $2 }
{ lab = ($1 ~ /^[fr]?label$/) ? $NF : "" }
END { sub(/^port [0-9]+/, "port " idx[b], line[at[a]]); sub(/^port [0-9]+/, "port " idx[a], line[at[b]])
      for (i = 1; i <= NR; i++) print line[i] }
