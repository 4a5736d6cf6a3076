#!/usr/bin/env bash
# make setup: check the machine's tools and kit, install what the flow needs and is missing.
# Idempotent and quiet when everything is present. Exits non-zero naming what is missing.
set -u
cd "$(dirname "$0")/.."
CACE_VERSION=2.13.0          # the CACE release this project's datasheets are written for
missing=()
# Debian packages: install quietly, refreshing the package lists only if the first try fails
apt_install() {
  if [ "$(id -u)" -ne 0 ]; then echo "setup: $* missing and need root: apt-get install $*" >&2; exit 1; fi
  echo "setup: installing Debian packages $*"
  { apt-get install -y -q "$@" >/dev/null 2>&1 || { apt-get update -q >/dev/null 2>&1 && apt-get install -y -q "$@" >/dev/null; }; } \
    || { echo "setup: apt-get install $* failed" >&2; exit 1; }
}
# the EDA tools and the kit come with the machine image: checked by name, never installed here
for t in ngspice xschem magic netgen klayout tclsh python3; do
  command -v "$t" >/dev/null 2>&1 || missing+=("$t (not on PATH)")
done
# the kit: $PDK_ROOT/$PDK, sky130A only; a kit that is absent or another one is refused, named
source scripts/check_kit.sh
kit_ok=1; check_kit setup || kit_ok=0
if [ ${#missing[@]} -gt 0 ] || [ $kit_ok = 0 ]; then
  [ ${#missing[@]} -gt 0 ] && printf 'setup: missing: %s\n' "${missing[@]}" >&2
  echo "setup: the tools and the kit come with the machine image; nothing here installs them." >&2
  exit 1
fi
# plain tools the flow calls (make's recipes, scripts, make release); Debian packages if missing
need_apt=()
for t in make:make awk:gawk sed:sed grep:grep git:git tar:tar gzip:gzip; do
  command -v "${t%%:*}" >/dev/null 2>&1 || need_apt+=("${t#*:}")
done
[ ${#need_apt[@]} -gt 0 ] && apt_install "${need_apt[@]}"
# tcllib (math::special for the Gaussian CDF fit, math::statistics) from Debian
# (tclsh reading a script from a pipe exits 0 after an error: the script exits 1 itself)
if ! echo 'exit [catch {package require math::special; package require math::statistics}]' | tclsh >/dev/null 2>&1; then
  apt_install tcllib
fi
# xschem creates ~/.xschem at start-up; parallel netlist runs on a fresh HOME raced to create it
# ("Tcl_AppInit(): failure creating .../.xschem"), so it is made once here, before any of them
if [ -n "${HOME:-}" ]; then mkdir -p "$HOME/.xschem" || { echo "setup: cannot create $HOME/.xschem" >&2; exit 1; }; fi
# CACE in a local venv: the only Python package the project imports
if ! .venv/bin/cace --version 2>/dev/null | grep -q "$CACE_VERSION"; then
  echo "setup: installing CACE $CACE_VERSION into .venv"
  python3 -m venv .venv && .venv/bin/pip install -q "cace==$CACE_VERSION" \
    || { echo "setup: pip install cace==$CACE_VERSION failed" >&2; exit 1; }
fi
exit 0
