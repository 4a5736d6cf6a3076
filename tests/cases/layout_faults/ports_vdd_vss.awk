# file: comparator_dtc.mag
# check: lvs
# The layout's VDD and VSS ports exchange their indices (read from the file): only the
# order of the extracted cell's .subckt line changes.
BEGIN { a = "VDD"; b = "VSS" }
{ line[NR] = $0 }
$1 == "port" && (lab == a || lab == b) { at[lab] = NR; idx[lab] = $2 }
{ lab = ($1 ~ /^[fr]?label$/) ? $NF : "" }
END { sub(/^port [0-9]+/, "port " idx[b], line[at[a]]); sub(/^port [0-9]+/, "port " idx[a], line[at[b]])
      for (i = 1; i <= NR; i++) print line[i] }
