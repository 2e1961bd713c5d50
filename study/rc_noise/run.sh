#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run.sh   every figure of the rc noise study
# ----------------------------------------------------------------------
#
# Run from the project's root after make signoff-rc (and make test for the
# capacitance-only figures). Reads the noise runs of plecta_th-rc and
# plecta_th and writes build/rc_noise/.

set -euo pipefail

out=build/rc_noise
mkdir -p $out
for run in plecta_th-rc plecta_th; do
    for corner in tt ss_cold_low ff_hot_high; do
        folder=build/signoff/$run/spec/noise/${corner}_temp_125
        echo "== $run $corner"
        tclsh study/rc_noise/held_noise.tcl $folder $out/$run.$corner
    done
done
