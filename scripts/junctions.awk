# Diffusion estimate for the schematic netlist
#
# Add ad, as, pd and ps to every nfet_01v8 and pfet_01v8 instance that has none,
# by the formulas of the kit's xschem symbols (0.29 um of diffusion beyond the gate,
# the shared diffusions of nf fingers split between drain and source).

function value(line, key,    found) {
    if (match(line, " " key "=[^ ]+")) {
        found = substr(line, RSTART + length(key) + 2, RLENGTH - length(key) - 2)
        return found
    }
    return ""
}

/^X.* sky130_fd_pr__[np]fet_01v8 / && !/ ad=/ {
    width = value($0, "W")
    fingers = value($0, "nf")
    if (width == "" || fingers == "" || width !~ /^[0-9.]+$/ || fingers !~ /^[0-9]+$/ || fingers + 0 < 1) {
        print "junctions.awk: line " NR " has no plain W and nf: " $0 > "/dev/stderr"
        failed = 1
        exit 1
    }
    finger = width / fingers
    drains = int((fingers + 1) / 2)
    sources = int((fingers + 2) / 2)
    $0 = $0 sprintf(" ad=%.6g as=%.6g pd=%.6g ps=%.6g", drains * finger * 0.29, sources * finger * 0.29,
                    2 * drains * (finger + 0.29), 2 * sources * (finger + 0.29))
}

{ print }

END { if (failed) exit 1 }
