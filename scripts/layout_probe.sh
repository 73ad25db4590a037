#!/bin/sh
# Layout probe of the core and bias
# Runs the cout, gain, bandwidth and quad_node decks at tt on the slice netlist, once with the
# schematic core and bias and once with both extracted, each run in a folder of its own.
set -eu
lib=$1
probe=build/probe

# Swap the extracted core and bias into the slice netlist
mkdir -p $probe
awk '/^\.subckt ed_(core|bias) /{skip = 1} !skip {print} /^\.ends/{skip = 0}' \
    build/netlist/wurx_detector.spice > $probe/slice_extracted.spice
grep -q '^\.subckt ed_core ' $probe/slice_extracted.spice && { echo "layout_probe: ed_core is still in the slice netlist" >&2; exit 1; }
cat build/extracted/ed_core.spice build/extracted/ed_bias.spice >> $probe/slice_extracted.spice

for view in schematic extracted; do
    netlist=$(pwd)/build/netlist/wurx_detector.spice
    [ $view = extracted ] && netlist=$(pwd)/$probe/slice_extracted.spice
    for bench in cout gain bandwidth quad_node; do
        folder=$probe/$view/$bench
        rm -rf $folder && mkdir -p $folder
        printf 'set num_threads=1\nset ngbehavior=hsa\n' > $folder/.spiceinit
        { head -1 benches/$bench.sp
          echo ".lib $lib tt"
          echo ".include $netlist"
          tail -n +2 benches/$bench.sp; } > $folder/$bench.sp
        echo "== $view core and bias, $bench"
        (cd $folder && ngspice -b $bench.sp > $bench.log 2>&1) || { tail -20 $folder/$bench.log >&2; exit 1; }
        case $bench in
            gain) SIGNOFF_DIR=$folder python3 benches/gain_post.py | grep '^gain_db = ' ;;
            cout) grep -E '^(c_[pn]_ff|ro_kohm|c_pole_ff) = ' $folder/$bench.log | tr '\n' ' '; echo ;;
            bandwidth) grep -E '^(bw_mhz|ro_kohm) = ' $folder/$bench.log | tr '\n' ' '; echo ;;
            quad_node) grep -E '^(c_n[ab]_ff = |(g1|gq|nd)_pp +=)' $folder/$bench.log | sed 's/ *from=.*//' | tr -s ' ' | tr '\n' ' '; echo ;;
        esac
        [ $bench = gain ] || grep -qE '^(c_p_ff|bw_mhz|c_na_ff) = ' $folder/$bench.log \
            || { echo "layout_probe: no figure in $folder/$bench.log" >&2; exit 1; }
    done
done
