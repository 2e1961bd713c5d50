#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run.sh   every figure of the study of the block's THD at tt
# ----------------------------------------------------------------------
#
# Run from the project's root after make test, which leaves the thd run of
# plecta_th at tt in build/signoff/plecta_th/spec/thd/tt. Takes its header
# (corner, models, extracted netlist) and writes build/thd_memory/.
#   1. the thd bench as it is, and with 1 mOhm sources in place of 50 Ohm;
#      checks/fft.tcl gives the THD of each;
#   2. steps.sp with the input stepped from -0.3, 0 and 0.3 V per side to
#      0 V at 150 ns (the hold phase before the sampled track phase), at
#      220 ns and at 235 ns (25 and 10 ns before the sampling edge), on
#      the block and on the behavioural model (build/osdi/plecta_th.osdi,
#      corner tt, from make model).

set -euo pipefail

run=build/signoff/plecta_th/spec/thd/tt
out=build/thd_memory
osdi=$PWD/build/osdi/plecta_th.osdi
for f in $run/run.sp $run/cells.spice $osdi; do
    [ -f $f ] || { echo "run.sh: missing $f (run make test first)" >&2; exit 2; }
done
rm -rf $out
mkdir -p $out

# header: the run's deck up to and including the netlist's include
header=$(sed -n '1,/^\.include cells\.spice/p' $run/run.sp)
grep -q '^\.include cells\.spice' <<<"$header" || { echo "run.sh: no netlist include in $run/run.sp" >&2; exit 2; }

deck() {   # folder, body
    mkdir -p $out/$1
    cp $run/cells.spice $out/$1/
    { echo "$header"; echo "$2"; } > $out/$1/run.sp
}

body=$(sed '1,/^\.include cells\.spice/d' $run/run.sp)
deck thd_rs50 "$body"
deck thd_rs1m "$(sed -e 's/^rsp sp vinp 50$/rsp sp vinp 1m/' -e 's/^rsn sn vinn 50$/rsn sn vinn 1m/' <<<"$body")"
grep -q '^rsp sp vinp 1m$' $out/thd_rs1m/run.sp || { echo "run.sh: source resistors not found" >&2; exit 2; }
for t in 150n 220n 235n; do
    deck step_$t "$(sed "s/TSTEP/$t/g" study/thd_memory/steps.sp)"
done

# the model at tt, with the header that checks/model_agreement.tcl gives it
for t in 150n 220n 235n; do
    mkdir -p $out/model_step_$t
    { echo "* model at tt"
      printf '%s\n' .control "pre_osdi $osdi" .endc ".temp 27" ".param vdd=1.8" \
          ".model plecta_th_model plecta_th corner=0" \
          ".subckt plecta_th vinp vinn voutp voutn clk vdd vss" \
          "nth vinp vinn voutp voutn clk vdd vss plecta_th_model" \
          ".ends plecta_th"
      sed "s/TSTEP/$t/g" study/thd_memory/steps.sp; } > $out/model_step_$t/run.sp
done

pids=()
for folder in $out/*/; do
    ( cd $folder && ngspice -b run.sp > run.log 2>&1 ) &
    pids+=($!)
done
for pid in "${pids[@]}"; do wait $pid; done

for rs in 50 1m; do
    echo "thd at tt, ${rs} Ohm sources: $(tclsh checks/fft.tcl $out/thd_rs$rs/thd.record | tail -1)"
done
for netlist in step model_step; do
    for t in 150n 220n 235n; do
        echo "$netlist, input stepped to 0 V at $t:"
        log=$out/${netlist}_$t/run.log
        grep -E '^(step_from_v|held_p_minus_vcm_uv|held_n_minus_vcm_uv) = ' $log \
            | paste - - - | sed 's/^/  /'
        n=$(grep -c '^held_n_minus_vcm_uv = [-0-9]' $log || true)
        [ "$n" = 3 ] || { echo "run.sh: $log printed $n of 3 steps" >&2; exit 1; }
    done
done
