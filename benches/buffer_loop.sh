#!/bin/sh
# Writes NAME.cir in the run folder: the deck with the feedback of every CELL
# instance opened at the gate of its input device M2, by a series source Vinj
# and a shunt source Iinj, for Tian's method.
set -e
cell=$1
name=$2

awk -v cell="$cell" '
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
' cells.spice > cells_$name.spice

grep -q '^Vinj' cells_$name.spice
sed -e "s/^\.include cells\.spice/.include cells_$name.spice/" -e '/^\.control/,$d' run.sp > $name.cir
echo .end >> $name.cir
