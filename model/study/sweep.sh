#!/usr/bin/env bash
# sweep.sh - runs the idealised PPFM study (ppfm_ideal.spice) over the cases
# of the design notes' trade study; one line per case.  Needs ngspice.
# Usage: model/study/sweep.sh [outdir]   (default /tmp/alnor_study)
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
out=${1:-/tmp/alnor_study}
mkdir -p "$out"
cp "$here/ppfm_ideal.spice" "$out/"
cp "$here/../../bench/link.spice" "$out/"
cd "$out"
sed -i 's#\.\./\.\./bench/link.spice#link.spice#' ppfm_ideal.spice
run() {   # run NAME PARAMS...
  local name=$1; shift
  local deck=case_$name.spice
  cp ppfm_ideal.spice "$deck"
  for kv in "$@"; do
    local k=${kv%%=*} v=${kv#*=}
    sed -i -E "s/^(\.param(.* )?)$k=[^ ]+/\1$k=$v/" "$deck"
  done
  ngspice -b "$deck" > "$name.log" 2>&1 || { echo "$name: ngspice failed"; return 1; }
  printf '%-28s %s\n' "$name $*" "$(grep -E '^(m1|m2|mn2|mx2|pce|fp4|acmin|acmax) ' "$name.log" | awk '{printf "%s=%.3f ", $1, $3}')"
}
# defaults: VIN 2.2, full load, th1 3.05, th2 1.16, rsh 15 ohm, coff 0.3 V, P4 on
run base
run no_p4        p4=0
run coff0.04     coff=0.04
for c in 0.1 0.2; do run "coff$c" coff=$c; done
for r in 1 5 15 40 80; do
  for v in 2.0 2.4; do run "rsh${r}_vin$v" rsh=$r vin=$v; done
done
for th in 2.93 3.0 3.05 3.1 3.15; do run "th1_$th" th1=$th; done
run light_both   il1=0.5e-3 il2=0.5e-3
run light_vdc2   il2=0.5e-3
run light_vdc1   il1=0.5e-3
# VDC2 held by a clamp, the receiver's present scheme and the one that meets
# the rails in the study (doc/notes.md, section 4)
run clamp1.23_coff0.04      vcl2=1.23 coff=0.04
run clamp1.23_coff0.3       vcl2=1.23 coff=0.3
run clamp1.29_coff0.04      vcl2=1.29 coff=0.04
run clamp1.29_coff0.3       vcl2=1.29 coff=0.3
run clamp1.29_coff0.3_sp0.2 vcl2=1.29 coff=0.3 spon=0.2
run clamp1.29_coff0.04_sp0.2 vcl2=1.29 coff=0.04 spon=0.2
