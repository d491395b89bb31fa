# A copy of a LEF with the SYMMETRY line of one macro replaced, for a test's damaged copy (written
# to stdout; the input is left as it is):
#   awk -v macro=inv -v sym="X Y" -f tests/lef_symmetry.awk IN.lef > OUT.lef
$1 == "MACRO" { m = $2 }
m == macro && $1 == "SYMMETRY" { print "  SYMMETRY " sym " ;"; next }
{ print }
