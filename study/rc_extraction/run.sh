#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run.sh   every figure of the rc extraction study
# ----------------------------------------------------------------------
#
# Run from the project's root after make. Writes build/rc_study/.

set -euo pipefail

study=study/rc_extraction
out=build/rc_study
cells="plecta_nsw_w10_l0p15_f2_d2_none plecta_nsw_w15_l0p15_f4_d2_none"
m11=plecta_nsw_w15_l0p15_f4_d2_none
rcfile=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
mkdir -p $out

# signoff extraction, capacitance only and rc
sed 's/^lef .*/&\nparasitics = "rc"/' signoff/plecta_prims.toml > $out/plecta_prims_rc.toml
for style in c rc; do
    config=signoff/plecta_prims.toml
    [ $style = rc ] && config=$out/plecta_prims_rc.toml
    signoff extract $config $cells
    mkdir -p $out/signoff_$style
    for cell in $cells; do cp build/extracted/$cell.spice $out/signoff_$style/; done
done

# Magic rc from the GDS and from the .mag
for source in gds mag; do
    for cell in $cells; do
        RC_CELL=$cell RC_SOURCE=$source RC_BUILD=build RC_OUT=$out/magic_$source \
            magic -dnull -noconsole -rcfile $rcfile $study/magic_rc.tcl > $out/magic_$source.$cell.log 2>&1
    done
done

# Magic rc from the GDS at a coarser extresist tolerance
for tolerance in 1 10; do
    for cell in $cells; do
        RC_CELL=$cell RC_SOURCE=gds RC_TOLERANCE=$tolerance RC_BUILD=build RC_OUT=$out/magic_tol$tolerance \
            magic -dnull -noconsole -rcfile $rcfile $study/magic_rc.tcl > $out/magic_tol$tolerance.$cell.log 2>&1
    done
done

# KLayout, diffusion in two dimensions and counted in squares
for cell in $cells; do
    mkdir -p $out/klayout $out/klayout_square
    klayout -b -r $study/klayout_rc.py -rd gds=build/gds/$cell.gds \
        -rd out=$out/klayout/$cell.spice -rd view=build/spice/$cell.spice > $out/klayout/$cell.log
    klayout -b -r $study/klayout_rc.py -rd gds=build/gds/$cell.gds -rd diffusion=square \
        -rd out=$out/klayout_square/$cell.spice -rd view=build/spice/$cell.spice > $out/klayout_square/$cell.log
done

# hand calculation and finger resistance of each netlist
tclsh $study/hand_calc.tcl | tee $out/hand_calc.txt
for cell in $cells; do
    for style in signoff_rc magic_gds magic_tol1 magic_tol10 magic_mag klayout klayout_square; do
        echo "== $style $cell"
        tclsh $study/finger_r.tcl $out/$style/$cell.spice
    done
done | tee $out/finger_r.txt

# on-resistance
ron=()
for cell in $cells; do
    size=${cell#plecta_nsw_}
    size=${size%%_*}
    ron+=("${size}_view=build/spice/$cell.spice")
    for style in signoff_c signoff_rc magic_mag klayout klayout_square; do
        ron+=("${size}_$style=$out/$style/$cell.spice")
    done
done
tclsh $study/ron.tcl $out/ron "${ron[@]}" | tee $out/ron.txt

# THD at tt, one ngspice run for each netlist of M11's pair
signoff sim signoff/plecta_th.toml thd --corner tt --schematic
rm -rf $out/thd_reference
cp -a build/signoff/plecta_th.sim.thd $out/thd_reference
reference=$out/thd_reference/spec/thd/tt

# Gate resistors shorted, to tell their share of the rc change.
awk '$1 ~ /^Rw/ && $2 ~ /^g[12]/ && $3 ~ /^g[12]/ {$4 = "0.001"} {print}' \
    $out/signoff_rc/$m11.spice > $out/signoff_rc_gate_short.spice

pids=()
for run in schematic signoff_c=$out/signoff_c/$m11.spice signoff_rc=$out/signoff_rc/$m11.spice \
           signoff_rc_gate_short=$out/signoff_rc_gate_short.spice klayout=$out/klayout/$m11.spice; do
    tclsh $study/thd_swap.tcl $reference $out/thd $run > $out/thd.${run%%=*}.txt 2>&1 &
    pids+=($!)
done
for pid in "${pids[@]}"; do wait $pid; done
cat $out/thd.*.txt | tee $out/thd.txt
