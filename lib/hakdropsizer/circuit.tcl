# Device lists of the cells, shared by the schematic and layout writers
namespace eval ::hakdropsizer::circuit {}

# The StrongARM comparator without equalization. Each input device is two
# units (A1 A2 on inp, B1 B2 on inn) so that the layout can place them as a
# common-centroid quad; the two dummies have every terminal on vss. XCIP and
# XCIN are gate capacitors on the integration nodes, which lengthen the
# integration and so lower the input-referred noise.
proc ::hakdropsizer::circuit::comparator {kit size} {
    set n [dict get $kit nfet]
    set p [dict get $kit pfet]
    set lmin [dict get $size l]
    set in_w [dict get $size in_w]
    set in_l [dict get $size in_l]
    set latch_l [dict get $size latch_l]
    set pre_int_w [dict get $size pre_int_w]

    set devices {}
    foreach {name model d g s b w l} [list \
        XA1    $n intp  inp  tail vss  $in_w $in_l \
        XB1    $n intn  inn  tail vss  $in_w $in_l \
        XB2    $n intn  inn  tail vss  $in_w $in_l \
        XA2    $n intp  inp  tail vss  $in_w $in_l \
        XDL    $n vss   vss  vss  vss  $in_w $in_l \
        XDR    $n vss   vss  vss  vss  $in_w $in_l \
        XTAIL  $n tail  clk  vss  vss  [dict get $size tail_w] [dict get $size tail_l] \
        XLNP   $n latp  latn intp vss  [dict get $size latn_w] $latch_l \
        XLNN   $n latn  latp intn vss  [dict get $size latn_w] $latch_l \
        XLPP   $p latp  latn vccd vccd [dict get $size latp_w] $latch_l \
        XLPN   $p latn  latp vccd vccd [dict get $size latp_w] $latch_l \
        XPLP   $p latp  clk  vccd vccd [dict get $size pre_w] $lmin \
        XPLN   $p latn  clk  vccd vccd [dict get $size pre_w] $lmin \
        XPIP   $p intp  clk  vccd vccd $pre_int_w $lmin \
        XPIN   $p intn  clk  vccd vccd $pre_int_w $lmin \
        XINPN  $n outp  latp vss  vss  [dict get $size invn_w] $lmin \
        XINPP  $p outp  latp vccd vccd [dict get $size invp_w] $lmin \
        XINNN  $n outn  latn vss  vss  [dict get $size invn_w] $lmin \
        XINNP  $p outn  latn vccd vccd [dict get $size invp_w] $lmin \
        XCIP   $n vss   intp vss  vss  [dict get $size cap_w] [dict get $size cap_l] \
        XCIN   $n vss   intn vss  vss  [dict get $size cap_w] [dict get $size cap_l] \
    ] {
        lappend devices [dict create name $name model $model d $d g $g s $s b $b w $w l $l]
    }
    dict create name dldo_comparator \
        ports {clk in inp in inn in outp out outn out vccd inout vss inout} \
        devices $devices
}

# The SPICE text of a cell, in the same form as the xschem netlist
proc ::hakdropsizer::circuit::spice {cell} {
    set lines [list ".subckt [dict get $cell name] [dict keys [dict get $cell ports]]"]
    foreach device [dict get $cell devices] {
        dict with device {
            lappend lines [format "%s %s %s %s %s %s w=%s l=%s nf=1" $name $d $g $s $b $model $w $l]
        }
    }
    lappend lines ".ends"
    join $lines \n
}
