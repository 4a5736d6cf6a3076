# Sourced by scripts/layout_faults.sh (and tests/layout_judge.test): the verdict of one DRC deck
# on a planted fault, from the output of scripts/drc.sh.
# drc_deck DECK WANT OUTPUT: judge one deck of a drc.sh run against the fault's expectation WANT
# (a rule name, or none); prints "ok TEXT" or "bad TEXT"
drc_deck() {
  local deck=$1 want=$2 res=$3 n rules
  n=$(echo "$res" | sed -n "s/^DRC $deck //p" | tail -1)
  rules=$(echo "$res" | grep "^  $deck:" | head -3 | tr -s ' ' | tr '\n' ';')   # for the message
  case $n in ''|*[!0-9]*) echo "bad $deck reported no count (${n:-none}), expected ${want}"; return ;; esac
  if [ "$want" = none ]; then
    [ "$n" = 0 ] && echo "ok $deck none (DRC $deck 0)" || echo "bad $deck reported $n, expected none: $rules"
    return
  fi
  # the rule among those the deck reported: KLayout names it alone; Magic in its message's brackets
  local rx
  rx=$(printf '%s' "$want" | sed 's/[].[\*^$()+?{}|]/\\&/g')
  if [ "$deck" = klayout ]; then rx="^  klayout: +[0-9]+ $rx\$"; else rx="^  magic: [0-9]+ .*\\(([^)]*[ ,])?$rx([ ,][^)]*)?\\)"; fi
  if [ "$n" -gt 0 ] && echo "$res" | grep -Eq "$rx"; then echo "ok $deck $want (DRC $deck $n)"
  else echo "bad $deck missed $want: DRC $deck $n $rules"; fi
}
