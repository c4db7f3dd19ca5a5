#!/bin/sh
# Writes LOOP.cir in the run folder: the deck with one feedback loop
# opened by a series source Vinj and a shunt source Iinj, for Tian's method.
# The break is made in the netlist that signoff supplied (cells.spice).
set -e
loop=$1

case $loop in
regulation)
    # common-gate gate split from the boost amplifier output
    sed -e '/^XMPG /s/^XMPG X G /XMPG X GB /' \
        -e '/^XMPG /a Vinj GB G dc 0 ac 0' \
        -e '/^XMPG /a Iinj 0 GB dc 0 ac 0' cells.spice > cells_$loop.spice
    ;;
follower)
    # follower source and its bias split from the mirror gates
    sed -e '/^XMPF /s/^XMPF VSS X VG VG /XMPF VSS X FO FO /' \
        -e '/^XMPFB /s/^XMPFB VG /XMPFB FO /' \
        -e '/^XMPF /a Vinj VG FO dc 0 ac 0' \
        -e '/^XMPF /a Iinj 0 VG dc 0 ac 0' cells.spice > cells_$loop.spice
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
