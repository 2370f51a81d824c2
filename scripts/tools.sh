#!/usr/bin/env bash
# Check the EDA tools every figure stands on: each on PATH, at the version its results were measured with.
# A wrong or missing tool is one line on standard error (the tool, the version found, the version
# needed) and exit status 1; all right, one line naming each version.
set -uo pipefail

# tool -> the version needed: ngspice exactly 45 (its results are cached and compared by version);
# the others at least the versions the committed reports were made with.
declare -A NEED=([ngspice]=45 [sta]=3.1 [yosys]=0.69 [magic]=8.3 [netgen]=1.5 [klayout]=0.30)
ORDER=(ngspice sta yosys magic netgen klayout)

# tool -> how to ask its version (run with no standard input)
declare -A ASK=([ngspice]="ngspice -v" [sta]="sta -version" [yosys]="yosys -V" [magic]="magic --version"
                [netgen]="netgen -batch quit" [klayout]="klayout -v")

# The version a tool prints: the number after its name (ngspice-45, Yosys 0.69+post, Netgen 1.5.321,
# KLayout 0.30.8), or a line that is a version alone (OpenSTA's 3.1.0, Magic's 8.3.629).
version_of() {
  local out
  out=$(${ASK[$1]} </dev/null 2>&1 | head -n 40)
  case $1 in
    ngspice) grep -oE 'ngspice-[0-9]+(\.[0-9]+)*' <<<"$out" | head -n 1 | cut -d- -f2 ;;
    yosys|netgen|klayout) grep -oiE "^$1 [0-9]+(\.[0-9]+)+" <<<"$out" | head -n 1 | cut -d' ' -f2 ;;
    *) grep -oE '^[0-9]+(\.[0-9]+)+$' <<<"$out" | head -n 1 ;;
  esac
}

# True when version $1 is at least $2 (dotted numbers).
at_least() { [ "$(printf '%s\n%s\n' "$2" "$1" | sort -V | head -n 1)" = "$2" ]; }

bad=0
found=()
for tool in "${ORDER[@]}"; do
  need=${NEED[$tool]}
  if [ "$tool" = ngspice ]; then wanted="ngspice $need exactly"; else wanted="$need or later"; fi
  exe=$(command -v "$tool") || { echo "setup: $tool is not on PATH ($wanted needed)" >&2; bad=1; continue; }
  have=$(version_of "$tool")
  if [ -z "$have" ]; then
    echo "setup: $tool ($exe): no version in the output of '${ASK[$tool]}' ($wanted needed)" >&2; bad=1
  elif { [ "$tool" = ngspice ] && [ "${have%%.*}" != "$need" ]; } || ! at_least "$have" "$need"; then
    echo "setup: $tool $have ($exe), $wanted needed" >&2; bad=1
  else
    found+=("$tool $have")
  fi
done
[ "$bad" -eq 0 ] || exit 1
echo "setup: tools $(IFS=,; echo "${found[*]}" | sed 's/,/, /g')"
