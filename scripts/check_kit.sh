#!/usr/bin/env bash
# The one kit check of every flow entry: the kit is $PDK_ROOT/$PDK, PDK is sky130A where unset,
# and the project supports sky130A only (its models, device names, rule decks and layout). A kit
# that is absent, or present but another one, is refused, naming it.
#   sourced:  source scripts/check_kit.sh; check_kit WHO || exit 1   (WHO prefixes the message;
#             on success PDK is exported, so the scripts an entry calls see the same kit)
#   run:      bash scripts/check_kit.sh [WHO]   (exit 0 or 1, for make recipes and Tcl entries)
check_kit() {
  local who=${1:-check_kit}
  PDK=${PDK:-sky130A}
  if [ -z "${PDK_ROOT:-}" ]; then
    echo "$who: PDK_ROOT is not set (the folder that holds the kit '$PDK')" >&2; return 1
  fi
  if [ ! -d "$PDK_ROOT/$PDK" ]; then
    echo "$who: kit '$PDK' not found under $PDK_ROOT" >&2; return 1
  fi
  if [ "$PDK" != sky130A ]; then
    echo "$who: kit '$PDK' (under $PDK_ROOT) is not supported: this project supports sky130A only" >&2; return 1
  fi
  if [ ! -f "$PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice" ]; then
    echo "$who: kit '$PDK' under $PDK_ROOT is incomplete: no libs.tech/combined/sky130.lib.spice" >&2; return 1
  fi
  export PDK
}
if [ "${BASH_SOURCE[0]}" = "$0" ]; then check_kit "${1:-check_kit}"; exit $?; fi
