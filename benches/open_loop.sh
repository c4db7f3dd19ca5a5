#!/bin/sh
# Writes LOOP.cir in the run folder: the deck with one feedback loop
# opened by a series source Vinj and a shunt source Iinj, for Tian's method.
# The break is made in the netlist that signoff supplied (cells.spice).
set -e
loop=$1

case $loop in
refbuf|outbuf)
    # unity-gain buffer: gate of the inverting input device M2 split from OUT
    awk -v cell="dac_$loop" '
        tolower($1) == ".subckt" && $2 == cell { inside = 1 }
        inside && $1 == "XM2" && $3 == "OUT" {
            $3 = "FB"
            print
            print "Vinj FB OUT dc 0 ac 0"
            print "Iinj 0 FB dc 0 ac 0"
            next
        }
        tolower($1) == ".ends" { inside = 0 }
        { print }
    ' cells.spice > cells_$loop.spice
    ;;
integrator)
    # inverting input gate of the op-amp split from the summing node
    sed -e '/^XMN1 /s/^XMN1 D1 INN /XMN1 D1 INNG /' \
        -e '/^XMN1 /a Vinj INNG INN dc 0 ac 0' \
        -e '/^XMN1 /a Iinj 0 INNG dc 0 ac 0' cells.spice > cells_$loop.spice
    ;;
*)
    echo "unknown loop $loop" >&2
    exit 1
    ;;
esac

grep -q '^Vinj' cells_$loop.spice
sed -e "s/^\.include cells\.spice/.include cells_$loop.spice/" -e '/^\.control/,$d' run.sp > $loop.cir
echo .end >> $loop.cir
