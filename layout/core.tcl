# ------------------------------------------------------------------------------
# core.tcl  Magic drawing of the AZCD core
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# One line for each device of the schematic, its parallel copies merged into
# fingers. MOS nets are drain, gate and source, and the body is the row's.
# Resistors give their ends and snake segments, capacitors their top plate
# first.
#   name              model w     l     fingers  nets
set device_table {
    bias_switch       pmv   2     0.5   2        {bias_top VSS VDD18}
    bias              pmv   0.42  2     2        {IB_AZCD IB_AZCD bias_top}
    bias_decap_a      mim   30    30    1        {IB_AZCD VDD18}
    bias_decap_b      mim   30    30    1        {IB_AZCD VDD18}
    trickle_ref       pmv   0.42  8     1        {gate IB_AZCD VDD18}
    trickle_sense     pmv   0.42  8     1        {out1 IB_AZCD VDD18}

    en_inv_n          nlv   1     0.15  1        {en_b EN_AZCD VSS}
    en_inv_p          plv   2     0.15  1        {en_b EN_AZCD VDD18}
    select0_n1        nlv   1     0.15  1        {select0 EN_AZCD select0_stack}
    select0_n2        nlv   1     0.15  1        {select0_stack C0 VSS}
    select0_keep      nlv   0.42  0.15  1        {select0_stack en_b VSS}
    select0_p1        plv   1     0.15  1        {select0 EN_AZCD VDD18}
    select0_p2        plv   1     0.15  1        {select0 C0 VDD18}
    select1_n1        nlv   1     0.15  1        {select1 EN_AZCD select1_stack}
    select1_n2        nlv   1     0.15  1        {select1_stack C1 VSS}
    select1_keep      nlv   0.42  0.15  1        {select1_stack en_b VSS}
    select1_p1        plv   1     0.15  1        {select1 EN_AZCD VDD18}
    select1_p2        plv   1     0.15  1        {select1 C1 VDD18}
    select2_n1        nlv   1     0.15  1        {select2 EN_AZCD select2_stack}
    select2_n2        nlv   1     0.15  1        {select2_stack C2 VSS}
    select2_keep      nlv   0.42  0.15  1        {select2_stack en_b VSS}
    select2_p1        plv   1     0.15  1        {select2 EN_AZCD VDD18}
    select2_p2        plv   1     0.15  1        {select2 C2 VDD18}
    select3_n1        nlv   1     0.15  1        {select3 EN_AZCD select3_stack}
    select3_n2        nlv   1     0.15  1        {select3_stack C3 VSS}
    select3_keep      nlv   0.42  0.15  1        {select3_stack en_b VSS}
    select3_p1        plv   1     0.15  1        {select3 EN_AZCD VDD18}
    select3_p2        plv   1     0.15  1        {select3 C3 VDD18}

    replica_sense     nmv   10    0.5   1        {sense LSG VX}
    replica_ref       nmv   10    0.5   1        {ref LSG PGND}
    standin_sense     nmv   10    0.5   6        {sense stand_in PGND}
    standin_ref       nmv   10    2     1        {ref stand_in PGND}

    load_switch       pmv   2     0.5   56       {load_supply en_b VDD18}
    load_ref          pmv   0.42  2     28       {gate IB_AZCD load_supply}
    load_sense        pmv   0.42  2     28       {out1 IB_AZCD load_supply}
    input_ref         nmv   10    1     9        {gate gate ref}
    input_sense       nmv   10    1     9        {out1 gate sense}
    gain_set          res   0.35  40    8        {out1 gate}
    kick_n            nlv   1     0.15  1        {kick en_b VSS}
    kick_p            plv   2     0.15  1        {kick en_b VDD18}
    gate_kick         mim   6     6     1        {kick gate}

    floor_switch      pmv   2     0.5   4        {dac_floor en_b VDD18}
    floor             pmv   0.42  2     4        {ref IB_AZCD dac_floor}
    bit0_switch       pmv   2     0.5   13       {dac_bit0 select0 VDD18}
    bit0_unit         pmv   0.42  2     13       {sense IB_AZCD dac_bit0}
    bit1_switch       pmv   2     0.5   26       {dac_bit1 select1 VDD18}
    bit1_unit         pmv   0.42  2     26       {sense IB_AZCD dac_bit1}
    bit2_switch       pmv   2     0.5   52       {dac_bit2 select2 VDD18}
    bit2_unit         pmv   0.42  2     52       {sense IB_AZCD dac_bit2}
    bit3_switch       pmv   2     0.5   104      {dac_bit3 select3 VDD18}
    bit3_unit         pmv   0.42  2     104      {sense IB_AZCD dac_bit3}

    gain_in           nmv   7     0.5   3        {out2 out1 tail}
    gain_ref          nmv   7     0.5   3        {mirror gate tail}
    gain_diode        plv   2     0.5   1        {mirror mirror VDD18}
    gain_load         plv   2     0.5   1        {out2 mirror VDD18}
    compare_up        plv   1     0.5   1        {compare out2 VDD18}
    compare_down      nmv   10.5  0.5   1        {compare gate VSS}
    tail_switch       nlv   4     0.15  1        {tail EN_AZCD VSS}
    gain_reset        plv   1     0.15  1        {out2 ready VDD18}

    ready_switch      pmv   2     0.5   5        {ready_top en_b VDD18}
    ready_source      pmv   0.42  2     5        {ready_ramp IB_AZCD ready_top}
    ready_cap         mim   2     2     1        {ready_ramp VSS}
    ready_reset       nlv   0.42  1     1        {ready_ramp en_b VSS}
    ready_hold        nmv   0.42  0.5   1        {ready_ramp lsg_low VSS}
    ready_inv1_n      nlv   0.42  0.15  1        {ready_b ready_ramp VSS}
    ready_inv1_p      plv   0.42  0.15  1        {ready_b ready_ramp VDD18}
    ready_b_filter    mim   2     2     1        {ready_b VSS}
    ready_inv2_n      nlv   0.42  0.15  1        {ready ready_b VSS}
    ready_inv2_p      plv   1     0.15  1        {ready ready_b VDD18}
    ready_filter      mim   2     2     1        {ready VSS}

    lsg_up            pmv   2     0.5   1        {lsg_low LSG VDD18}
    lsg_down          nmv   0.42  2     1        {lsg_low LSG VSS}
    lsg_filter        mim   2.5   2.5   1        {lsg_low VSS}
    ls_on_n           nmv   0.42  0.5   1        {ls_on lsg_low VSS}
    ls_on_p           pmv   1     0.5   1        {ls_on lsg_low VDD18}
    standin_inv_n     nmv   2     0.5   1        {stand_in ls_on VSS}
    standin_inv_p     pmv   4     0.5   1        {stand_in ls_on VDD18}

    compare_reset     nlv   0.42  0.15  1        {compare ready_b VSS}
    mask_n1           nmv   2     0.5   1        {zc_b compare mask_stack1}
    mask_n2           nmv   2     0.5   1        {mask_stack1 ready mask_stack2}
    mask_n3           nmv   2     0.5   1        {mask_stack2 ls_on VSS}
    mask_p1           pmv   1     0.5   1        {zc_b compare VDD18}
    mask_p2           pmv   1     0.5   1        {zc_b ready VDD18}
    mask_p3           pmv   1     0.5   1        {zc_b ls_on VDD18}
    zc_filter         mim   2.5   2.5   1        {zc_b VSS}
    zc_n              nmv   2     0.5   1        {ZC zc_b VSS}
    zc_p              pmv   4     0.5   1        {ZC zc_b VDD18}

    neg_bias          pmv   0.5   4     2        {IB_VXNEG IB_VXNEG VDD18}
    ref_load          pmv   0.5   4     2        {ref_gate IB_VXNEG VDD18}
    ref_diode         nmv   1     4     1        {ref_gate ref_gate PGND}
    shift             res   0.35  254   26       {ref_gate input_gate}
    shift_sink        nmv   1     4     3        {input_gate ref_gate PGND}
    low_input         nmv   2     1     1        {low_drain input_gate VX}
    low_load          pmv   0.5   4     4        {low_drain IB_VXNEG VDD18}
    low_reset         pmv   0.42  0.5   1        {low_drain EN_VXNEG VDD18}
    low_hold          nmv   1     0.5   1        {VDD18 LSG low_drain}
    low_inv_n         nmv   1     0.5   1        {low_flag low_drain VSS}
    low_inv_p         pmv   0.42  0.5   1        {low_flag low_drain VDD18}
    high_input        nmv   1.26  2     1        {high_drain VX high_source}
    high_footer       nmv   2     0.5   1        {high_source EN_VXNEG VSS}
    high_load         pmv   0.5   4     2        {high_drain IB_VXNEG VDD18}
    high_reset        pmv   0.42  0.5   1        {high_drain EN_VXNEG VDD18}
    high_inv_n        nmv   0.42  0.5   1        {high_flag high_drain VSS}
    high_inv_p        pmv   3     0.5   1        {high_flag high_drain VDD18}
    high_filter       mim   2.5   2.5   1        {high_flag VSS}
    vxn_nand_n1       nmv   1     0.5   1        {vxn_b low_flag vxn_stack}
    vxn_nand_n2       nlv   1     0.15  1        {vxn_stack EN_VXNEG VSS}
    vxn_nand_p1       pmv   0.42  0.5   1        {vxn_b low_flag VDD18}
    vxn_nand_p2       plv   0.42  0.15  1        {vxn_b EN_VXNEG VDD18}
    vxn_filter        mim   2.5   2.5   1        {vxn_b VSS}
    vxn_n             nlv   2     0.15  1        {VXN vxn_b VSS}
    vxn_p             plv   4     0.15  1        {VXN vxn_b VDD18}
    vxh_nand_n1       nmv   1     0.5   1        {vxh_b high_flag vxh_stack}
    vxh_nand_n2       nlv   1     0.15  1        {vxh_stack EN_VXNEG VSS}
    vxh_nand_p1       pmv   0.42  0.5   1        {vxh_b high_flag VDD18}
    vxh_nand_p2       plv   0.42  0.15  1        {vxh_b EN_VXNEG VDD18}
    vxh_filter        mim   2.5   2.5   1        {vxh_b VSS}
    vxh_n             nlv   2     0.15  1        {VXH vxh_b VSS}
    vxh_p             plv   4     0.15  1        {VXH vxh_b VDD18}
}

set devices [dict create]
foreach {name kind w l fingers nets} $device_table {
    dict set devices $name [list $kind $w $l $fingers $nets]
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Bands are stacked from the low-side switch edge up. Each row of a band is
# one kind of device, and its groups run left to right: a device and its
# fingers (g adds a guard ring, s puts the source on the outer contacts), a
# dummy with its fingers, width and length, or a tap. A row starts at x, or
# is centred on X when given as c=X.

# IDAC and load array: the inner rows hold the loads near the centre, each
# row is mirrored about the centre, and the outer and inner row pairs are
# alike, so every device's centroid lies at the array centre. Only bit 0's
# odd finger and the two bias diode fingers sit in the second row alone, at
# its centre.
set outer_half {
    {dummy 2 0.42 2} {bit3_unit 7} {tap} {bit3_unit 6} {tap} {bit2_unit 7} {tap} {bit2_unit 6} {tap}
}
set inner_half {
    {dummy 2 0.42 2} {bit3_unit 7} {tap} {bit3_unit 6} {tap} {floor 1} {bit0_unit 3}
    {load_ref 7} {tap} {load_sense 7} {tap}
}
proc array_row {half centre} {
    return [concat {{tap}} $half $centre [lreverse $half] {{tap}}]
}
set outer_centre {{bit1_unit 6} {tap} {bit1_unit 1} {tap} {bit1_unit 6}}

#   space above the band below, then rows: name kind body x groups
set bands [list \
    [list 0 [list \
        {nand_cap mim VSS -66 {{vxn_filter 1} {vxh_filter 1}}} \
        {nand_p pmv VDD18 -50 {{tap} {vxn_nand_p1 1} {vxh_nand_p1 1} {tap}}} \
        {nand_n nmv VSS -38 {{tap} {vxn_nand_n1 1} {vxh_nand_n1 1} {tap}}} \
        {vxneg_n nmv VSS -16 {
            {tap} {high_input 1 g} {tap} {high_footer 1} {high_inv_n 1} {shift_sink 3 g}
            {ref_diode 1 g} {low_input 1 g} {low_hold 1} {low_inv_n 1} {tap}}} \
        {replicas nmv VSS 26 {
            {replica_ref 1 g} {replica_sense 1 g} {tap} {standin_sense 6} {standin_ref 1} {tap}}} \
        {inputs nmv VSS 46 {
            {tap} {dummy 1 10 1} {input_ref 3} {input_sense 3} {input_sense 3} {tap}
            {input_ref 3} {input_ref 3} {input_sense 3} {dummy 1 10 1} {tap}}} \
        {gain_res res VSS 81 {{gain_set 8}}} \
        {gain_n nmv VSS 89 {
            {tap} {dummy 1 7 0.5} {gain_ref 1} {gain_in 1} {gain_in 1} {gain_ref 1} {gain_ref 1}
            {gain_in 1} {dummy 1 7 0.5} {tap} {compare_down 1} {tap}}} \
        {gain_lp plv VDD18 108 {
            {tap} {gain_diode 1} {gain_load 1} {compare_up 1} {gain_reset 1} {tap}}} \
        {gain_ln nlv VSS 118 {{tap} {tail_switch 1} {compare_reset 1} {tap}}} \
        {output_n nmv VSS 125 {
            {tap} {mask_n1 1} {mask_n2 1} {mask_n3 1} {zc_n 1} {tap}}} \
        {output_p pmv VDD18 134 {
            {tap} {mask_p1 1} {mask_p2 1} {mask_p3 1} {zc_p 1} {tap}}} \
        {output_cap mim VSS 143 {{zc_filter 1}}}]] \
    [list 3.0 [list \
        {shift_res res VSS -66 {{shift 26}}} \
        {vxneg_p pmv VDD18 -42 {
            {tap} {high_load 2} {high_reset 1} {high_inv_p 1} {tap} {ref_load 1} {neg_bias 1}
            {tap} {neg_bias 1} {ref_load 1} {tap} {low_load 4} {low_reset 1} {low_inv_p 1}
            {tap}}} \
        {vxneg_ln nlv VSS 19 {
            {tap} {vxn_nand_n2 1} {vxn_n 1} {vxh_nand_n2 1} {vxh_n 1} {tap}}} \
        {vxneg_lp plv VDD18 29 {
            {tap} {vxn_nand_p2 1} {vxn_p 1} {vxh_nand_p2 1} {vxh_p 1} {tap}}} \
        {vxneg_cap mim VSS 39 {{high_filter 1}}} \
        {kick_ln nlv VSS 49 {{tap} {kick_n 1} {tap}}} \
        {kick_lp plv VDD18 54 {{tap} {kick_p 1} {tap}}} \
        {kick_cap mim VSS 60 {{gate_kick 1}}} \
        {decode_ln nlv VSS 72 {
            {tap} {en_inv_n 1} {select0_n1 1} {select0_n2 1} {select0_keep 1}
            {select1_n1 1} {select1_n2 1} {select1_keep 1} {select2_n1 1} {select2_n2 1}
            {select2_keep 1} {tap} {select3_n1 1} {select3_n2 1} {select3_keep 1} {tap}}} \
        {decode_lp plv VDD18 91 {
            {tap} {en_inv_p 1} {select0_p1 1} {select0_p2 1} {select1_p1 1}
            {select1_p2 1} {select2_p1 1} {select2_p2 1} {select3_p1 1}
            {select3_p2 1} {tap}}} \
        {timing_n nmv VSS 106 {
            {tap} {ready_hold 1} {lsg_down 1} {ls_on_n 1} {standin_inv_n 1} {tap}}} \
        {timing_ln nlv VSS 117 {
            {tap} {ready_reset 1} {ready_inv1_n 1} {ready_inv2_n 1} {tap}}} \
        {timing_lp plv VDD18 125 {{tap} {ready_inv1_p 1} {ready_inv2_p 1} {tap}}} \
        {timing_p pmv VDD18 132 {
            {tap} {ready_switch 5} {ready_source 5} {tap} {lsg_up 1} {ls_on_p 1}
            {standin_inv_p 1} {tap}}} \
        {timing_caps mim VSS 158 {{ready_cap 1} {ready_b_filter 1} {ready_filter 1}
            {lsg_filter 1}}}]] \
    [list 1.0 [list [list array_1 pmv VDD18 c=65 [array_row $outer_half $outer_centre]]]] \
    [list 1.0 [list [list array_2 pmv VDD18 c=65 [array_row $inner_half \
        {{bias 1} {bit0_unit 1} {bias 1}}]]]] \
    [list 1.0 [list [list array_3 pmv VDD18 c=65 [array_row $inner_half \
        {{trickle_ref 1} {tap} {trickle_sense 1}}]]]] \
    [list 1.0 [list [list array_4 pmv VDD18 c=65 [array_row $outer_half $outer_centre]]]] \
    [list 1.0 [list \
        {switches_1 pmv VDD18 c=65 {
            {tap} {dummy 2 2 0.5} {bit3_switch 13} {tap} {bit3_switch 13} {tap} {bit3_switch 13}
            {tap} {bit3_switch 13} {tap} {bias_switch 2} {tap} {bit1_switch 13} {tap}
            {bit1_switch 13} {tap} {bit3_switch 13} {tap} {bit3_switch 13} {tap}
            {bit3_switch 13} {tap} {bit3_switch 13} {dummy 2 2 0.5} {tap}}}]] \
    [list 1.0 [list \
        {switches_2 pmv VDD18 c=65 {
            {tap} {dummy 2 2 0.5} {load_switch 14} {tap} {load_switch 14} {tap}
            {bit2_switch 13} {tap} {bit2_switch 13} {tap} {floor_switch 2} {tap}
            {bit0_switch 13} {tap} {floor_switch 2} {tap} {bit2_switch 13} {tap}
            {bit2_switch 13} {tap} {load_switch 14} {tap} {load_switch 14}
            {dummy 2 2 0.5} {tap}}}]] \
    [list 2.0 [list {decaps mim VSS -40 {{bias_decap_a 1} {bias_decap_b 1}}}]] \
]

# port and the edge it leaves by
set ports {
    VX        bottom
    LSG       bottom
    PGND      bottom
    EN_AZCD   top
    EN_VXNEG  top
    C0        top
    C1        top
    C2        top
    C3        top
    ZC        top
    VXN       top
    VXH       top
    IB_AZCD   top
    IB_VXNEG  top
    VDD18     top
    VSS       top
}

# ------------------------------------------------------------------------------
# Inner net labels
# ------------------------------------------------------------------------------

# Every inner net that a 1.8 V device touches is labelled with its path in
# the schematic, so that the stage probes it by the same name on the
# extraction and on the schematic. Unlabelled nets extract under names made
# from their positions.
#   net             label
set net_labels {
    en_b            xazcd.en_b
    select0         xazcd.select0
    select0_stack   xazcd.select0_stack
    select1         xazcd.select1
    select1_stack   xazcd.select1_stack
    select2         xazcd.select2
    select2_stack   xazcd.select2_stack
    select3         xazcd.select3
    select3_stack   xazcd.select3_stack
    kick            xazcd.kick
    mirror          xazcd.mirror
    out2            xazcd.out2
    compare         xazcd.compare
    tail            xazcd.tail
    ready_ramp      xazcd.ready_ramp
    ready_b         xazcd.ready_b
    ready           xazcd.ready
    vxn_b           xvxneg.vxn_b
    vxn_stack       xvxneg.vxn_stack
    vxh_b           xvxneg.vxh_b
    vxh_stack       xvxneg.vxh_stack
}

# ------------------------------------------------------------------------------
# Drawing rules, in um
# ------------------------------------------------------------------------------

set rule(strap)        0.26   ;# m1, as wide as a via1
set rule(track)        0.30   ;# m2
set rule(track_pitch)  0.60
set rule(trunk)        0.40   ;# m3
set rule(trunk_pitch)  1.00
set rule(clear)        0.50   ;# row outline to the nearest track
set rule(gap_mv)       0.50   ;# between groups of a thick row
set rule(gap_lv)       0.35
set rule(well_mv)      0.45   ;# nwell beyond thick diffusion
set rule(well_lv)      0.25

array set model {
    nmv  sky130_fd_pr__nfet_g5v0d10v5
    pmv  sky130_fd_pr__pfet_g5v0d10v5
    nlv  sky130_fd_pr__nfet_01v8
    plv  sky130_fd_pr__pfet_01v8
    res  sky130_fd_pr__res_high_po_0p35
    mim  sky130_fd_pr__cap_mim_m3_1
}
array set diffusion {
    nmv  mvndiff,mvndiffc,mvnmos
    pmv  mvpdiff,mvpdiffc,mvpmos
    nlv  ndiff,ndiffc,nmos
    plv  pdiff,pdiffc,pmos
}
array set diff_contact {
    nmv  mvndiffc
    pmv  mvpdiffc
    nlv  ndiffc
    plv  pdiffc
}
array set tap_layers {
    nmv  {mvpsc mvpsd}
    pmv  {mvnsc mvnsd}
    nlv  {psc psd}
    plv  {nsc nsd}
}

# ------------------------------------------------------------------------------
# Geometry helpers
# ------------------------------------------------------------------------------

proc snap5 {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc draw_rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [snap5 $x0]um [snap5 $y0]um [snap5 $x1]um [snap5 $y1]um
    paint $layer
}

proc draw_square {layer x y size} {
    set h [expr {$size / 2.0}]
    draw_rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc bbox_um {} {
    lassign [select bbox] x0 y0 x1 y1
    return [list [magic::i2u $x0] [magic::i2u $y0] [magic::i2u $x1] [magic::i2u $y1]]
}

# bounding box of some types in the edit cell, empty when there are none
proc layer_bbox {types cell_box} {
    box values {*}$cell_box
    select clear
    select area $types
    if {[lindex [what -list] 0] eq ""} { return {} }
    set result [bbox_um]
    select clear
    return $result
}

# m1 strap to m2 track
proc via1_at {x y} {
    draw_square via1 $x $y 0.26
}

# m2 track to m3 trunk
proc via2_at {x y} {
    draw_square via2 $x $y 0.28
    draw_rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
}

# m4 strap down to an m2 track
proc via4to2_at {x y} {
    draw_square m3 $x $y 0.50
    draw_square via3 $x $y 0.32
    draw_square m4 $x $y 0.38
    via2_at $x $y
}

proc draw_tap {kind x y0 y1} {
    global tap_layers
    lassign $tap_layers($kind) contact diff
    draw_rect $contact [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    draw_rect li [expr {$x - 0.085}] [expr {$y0 - 0.08}] [expr {$x + 0.085}] [expr {$y1 + 0.08}]
    draw_rect $diff [expr {$x - 0.145}] [expr {$y0 - 0.12}] [expr {$x + 0.145}] [expr {$y1 + 0.12}]
    draw_rect mcon [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    draw_rect m1 [expr {$x - 0.115}] [expr {$y0 - 0.06}] [expr {$x + 0.115}] [expr {$y1 + 0.06}]
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

# One generated cell for each distinct device, measured after drawing, so
# that the straps follow the generator's own geometry.
proc device_cell {kind w l nf guard} {
    global model diffusion diff_contact cells
    set key [list $kind $w $l $nf $guard]
    if {[info exists cells($key)]} { return $cells($key) }

    switch $kind {
        res {
            set name [magic::gencell_makecell sky130::$model(res) \
                w $w l $l nx $nf snake [expr {$nf > 1}] guard 0]
        }
        mim {
            set name [magic::gencell_makecell sky130::$model(mim) w $w l $l]
        }
        default {
            set name [magic::gencell_makecell sky130::$model($kind) \
                w $w l $l nf $nf m 1 guard $guard topc 0 botc 1 \
                viasrc 100 viadrn 100 viagate 100 viagl [expr {$guard ? 100 : 0}]]
        }
    }

    load $name
    select top cell
    set outline [bbox_um]
    set all [select bbox]
    set info [dict create name $name outline $outline]
    switch $kind {
        res {
            # snake ends, one in each half of the cell
            lassign $outline x0 y0 x1 y1
            set xm [expr {($x0 + $x1) / 2.0}]
            dict set info ends [list \
                [layer_bbox xpc [list ${x0}um ${y0}um ${xm}um ${y1}um]] \
                [layer_bbox xpc [list ${xm}um ${y0}um ${x1}um ${y1}um]]]
        }
        mim {
            dict set info plate [layer_bbox mimcap $all]
            dict set info bottom [layer_bbox via3 $all]
        }
        default {
            dict set info diff [layer_bbox $diffusion($kind) $all]
            lassign [layer_bbox $diff_contact($kind) $all] cx0 cy0 cx1 cy1
            set pitch [expr {($cx1 - $cx0 - 0.17) / $nf}]
            set contacts {}
            for {set k 0} {$k <= $nf} {incr k} {
                lappend contacts [expr {$cx0 + 0.085 + $k * $pitch}]
            }
            set gates {}
            for {set k 0} {$k < $nf} {incr k} {
                lappend gates [expr {$cx0 + 0.085 + ($k + 0.5) * $pitch}]
            }
            dict set info contacts $contacts
            dict set info contact_y [expr {($cy0 + $cy1) / 2.0}]
            dict set info gates $gates
            lassign [layer_bbox pc $all] px0 py0 px1 py1
            dict set info pad_y [expr {($py0 + $py1) / 2.0}]
            if {$guard} {
                dict set info ring [layer_bbox mvpsc $all]
            }
        }
    }
    set cells($key) $info
    return $info
}

# ------------------------------------------------------------------------------
# Rows and bands
# ------------------------------------------------------------------------------

# A MOS row has its gate pads on y = 0. Sources and drains are strapped up
# to the channel above, gates down to the channel below. Each terminal is
# net, x, y, direction and strap layer.
proc build_row {row} {
    global devices rule placed
    lassign $row name kind body x_start groups

    if {[string match c=* $x_start]} {
        set saved $placed
        set trial [build_row [list $name $kind $body 0 $groups]]
        set placed $saved
        set centre [string range $x_start 2 end]
        set x_start [expr {$centre - ([dict get $trial xmin] + [dict get $trial xmax]) / 2.0}]
    }
    set gap [expr {$kind in {nlv plv} ? $rule(gap_lv) : $rule(gap_mv)}]
    set x $x_start
    set items {}
    set terminals {}
    set diff_boxes {}
    set taps {}

    # taps span the lowest diffusion of the row
    set tap_y0 ""
    set tap_y1 ""
    if {$kind ni {res mim}} {
        foreach group $groups {
            set device [lindex $group 0]
            if {$device eq "tap"} { continue }
            if {$device eq "dummy"} {
                lassign $group - nf w l
                set guard 0
            } else {
                lassign [dict get $devices $device] - w l
                set nf [lindex $group 1]
                set guard [expr {"g" in [lrange $group 2 end]}]
            }
            set info [device_cell $kind $w $l $nf $guard]
            lassign [dict get $info diff] dx0 dy0 dx1 dy1
            set y0 [expr {$dy0 - [dict get $info pad_y]}]
            set y1 [expr {$dy1 - [dict get $info pad_y]}]
            if {$tap_y0 eq "" || $y0 < $tap_y0} { set tap_y0 $y0 }
            if {$tap_y1 eq "" || $y1 < $tap_y1} { set tap_y1 $y1 }
        }
    }

    foreach group $groups {
        set device [lindex $group 0]
        set options [lrange $group 2 end]

        # taps
        if {$device eq "tap"} {
            set tx [expr {$x + 0.145}]
            set ty1 [expr {max($tap_y1, $tap_y0 + 0.5)}]
            lappend taps [list $tx [expr {$tap_y0 + 0.12}] [expr {$ty1 - 0.12}]]
            lappend terminals [list $body $tx [expr {($tap_y0 + $ty1) / 2.0}] up m1]
            lappend diff_boxes [list $x $tap_y0 [expr {$x + 0.29}] $ty1]
            set x [expr {$x + 0.29 + $gap}]
            continue
        }

        # dummies, every terminal on the body
        if {$device eq "dummy"} {
            lassign $group - nf w l
            set nets [list $body $body $body]
            set guard 0
            set swap 0
        } else {
            lassign [dict get $devices $device] device_kind w l total nets
            if {$device_kind ne $kind} {
                error "$device is $device_kind, drawn in the $kind row $name"
            }
            set nf [lindex $group 1]
            set guard [expr {"g" in $options}]
            set swap [expr {"s" in $options}]
            dict incr placed $device $nf
        }

        # Magic extracts a snake of n segments 4.29 - 0.13 n um shorter than
        # their sum, so the segments are lengthened to keep the schematic's l.
        if {$kind eq "res"} {
            set l [format %.2f [expr {($l + 4.29 - 0.13 * $nf) / $nf}]]
        }
        set info [device_cell $kind $w $l $nf $guard]
        lassign [dict get $info outline] bx0 by0 bx1 by1

        # resistors, on their lower end contacts
        if {$kind eq "res"} {
            lassign [lindex [dict get $info ends] 0] ex0 ey0 ex1 ey1
            set oy [expr {-($ey0 + $ey1) / 2.0}]
            set ox [expr {$x - $bx0}]
            foreach end [dict get $info ends] net [lrange $nets 0 1] {
                lassign $end ex0 ey0 ex1 ey1
                set cy [expr {($ey0 + $ey1) / 2.0 + $oy}]
                set dir [expr {$cy > ($by0 + $by1) / 2.0 + $oy ? "up" : "down"}]
                lappend terminals [list $net [expr {($ex0 + $ex1) / 2.0 + $ox}] $cy $dir m1]
            }
            lappend items [list [dict get $info name] $ox $oy $device $info]
            set x [expr {$x + $bx1 - $bx0 + $gap}]
            continue
        }

        # Capacitors stand 1.5 um above the band line, which keeps their via
        # stacks clear of the plates (capm.11, capm.2b).
        if {$kind eq "mim"} {
            set oy [expr {1.5 - $by0}]
            set ox [expr {$x - $bx0}]
            lassign [dict get $info plate] px0 py0 px1 py1
            lassign [dict get $info bottom] vx0 vy0 vx1 vy1
            lappend terminals [list [lindex $nets 0] [expr {($px0 + $px1) / 2.0 + $ox}] \
                [expr {$py0 + 0.5 + $oy}] down m4]
            lappend terminals [list [lindex $nets 1] [expr {($vx0 + $vx1) / 2.0 + $ox}] \
                [expr {$vy0 + 0.5 + $oy}] down m4]
            lappend items [list [dict get $info name] $ox $oy $device $info]
            set x [expr {$x + $bx1 - $bx0 + 2.0}]
            continue
        }

        # transistors, spaced by their diffusion or guard ring
        lassign [dict get $info diff] dx0 dy0 dx1 dy1
        set oy [expr {-[dict get $info pad_y]}]
        if {$guard} {
            set ox [expr {$x - $bx0}]
            set width [expr {$bx1 - $bx0}]
        } else {
            set ox [expr {$x - $dx0}]
            set width [expr {$dx1 - $dx0}]
        }
        lassign $nets drain gate source
        set outer [expr {$swap ? $source : $drain}]
        set inner [expr {$swap ? $drain : $source}]
        set k 0
        foreach cx [dict get $info contacts] {
            set net [expr {$k % 2 == 0 ? $outer : $inner}]
            lappend terminals [list $net [expr {$cx + $ox}] \
                [expr {[dict get $info contact_y] + $oy}] up m1]
            incr k
        }
        foreach gx [dict get $info gates] {
            lappend terminals [list $gate [expr {$gx + $ox}] 0.0 down m1]
        }
        if {$guard} {
            lassign [dict get $info ring] rx0 ry0 rx1 ry1
            lappend terminals [list $body [expr {$rx0 + 0.085 + $ox}] \
                [expr {($ry0 + $ry1) / 2.0 + $oy}] down m1]
        }
        lappend diff_boxes [list [expr {$dx0 + $ox}] [expr {$dy0 + $oy}] \
            [expr {$dx1 + $ox}] [expr {$dy1 + $oy}]]
        lappend items [list [dict get $info name] $ox $oy $device $info]
        set x [expr {$x + $width + $gap}]
    }

    # outline
    set ymin 0.0
    set ymax 0.0
    foreach item $items {
        lassign $item cell ox oy - info
        lassign [dict get $info outline] bx0 by0 bx1 by1
        set ymin [expr {min($ymin, $by0 + $oy)}]
        set ymax [expr {max($ymax, $by1 + $oy)}]
    }
    foreach box $diff_boxes {
        set ymin [expr {min($ymin, [lindex $box 1])}]
        set ymax [expr {max($ymax, [lindex $box 3])}]
    }
    return [dict create name $name kind $kind body $body items $items \
        terminals $terminals diff $diff_boxes taps $taps ymin $ymin ymax $ymax \
        xmin $x_start xmax [expr {$x - $gap}]]
}

proc build_band {band} {
    lassign $band space rows
    set segments {}
    set terminals {}
    set items {}
    set ymin 0.0
    set ymax 0.0
    foreach row $rows {
        set segment [build_row $row]
        puts [format "row %-12s x %8.2f to %8.2f" [dict get $segment name] [dict get $segment xmin] [dict get $segment xmax]]
        lappend segments $segment
        lappend terminals {*}[dict get $segment terminals]
        lappend items {*}[dict get $segment items]
        set ymin [expr {min($ymin, [dict get $segment ymin])}]
        set ymax [expr {max($ymax, [dict get $segment ymax])}]
    }
    return [dict create segments $segments terminals $terminals items $items \
        ymin $ymin ymax $ymax space $space]
}

# ------------------------------------------------------------------------------
# Channels, trunks and tracks
# ------------------------------------------------------------------------------

# Channel c lies below band c. Its lower part takes the straps that come up
# from band c - 1 and its upper part those that come down from band c, so
# straps from the two sides never cross. Gives the strap x of each net.
proc channel_straps {built} {
    set parts [dict create]
    set count [llength $built]
    for {set c 0} {$c <= $count} {incr c} {
        foreach part {lower upper} dir {up down} band [list [expr {$c - 1}] $c] {
            set straps [dict create]
            if {$band >= 0 && $band < $count} {
                foreach terminal [dict get [lindex $built $band] terminals] {
                    lassign $terminal net x - tdir
                    if {$tdir eq $dir} { dict lappend straps $net $x }
                }
            }
            dict set parts $c,$part $straps
        }
    }
    return $parts
}

# A net with tracks in two channel parts, or with a port, gets an m3 trunk
# near the mean of its straps, at the first column that no trunk already
# placed, capacitor plate or capacitor via occupies over the channels it
# spans.
proc place_trunks {built parts} {
    global ports rule
    set count [llength $built]
    set reach [dict create]
    set mean [dict create]
    dict for {key straps} $parts {
        lassign [split $key ,] c part
        dict for {net xs} $straps {
            dict lappend reach $net $c
            foreach x $xs { dict lappend mean $net $x }
        }
    }

    # capacitor plates block their band, their vias the channel below
    set blocks {}
    set b 0
    foreach band $built {
        foreach segment [dict get $band segments] {
            if {[dict get $segment kind] ne "mim"} { continue }
            foreach item [dict get $segment items] {
                lassign $item cell ox oy - info
                lassign [dict get $info outline] x0 y0 x1 y1
                lappend blocks [list "" [expr {$x0 + $ox - 1.6}] [expr {$x1 + $ox + 1.6}] \
                    $b [expr {$b + 1}] band]
            }
            foreach terminal [dict get $segment terminals] {
                lassign $terminal net x
                lappend blocks [list $net [expr {$x - 0.8}] [expr {$x + 0.8}] $b $b channel]
            }
        }
        incr b
    }

    set trunks [dict create]
    dict for {net channels} $reach {
        set c0 [tcl::mathfunc::min {*}$channels]
        set c1 [tcl::mathfunc::max {*}$channels]
        if {[llength $channels] < 2 && ![dict exists $ports $net]} { continue }
        if {[dict exists $ports $net]} {
            if {[dict get $ports $net] eq "bottom"} { set c0 0 }
            if {[dict get $ports $net] eq "top"} { set c1 $count }
        }
        set xs [dict get $mean $net]
        set want [expr {[::tcl::mathop::+ {*}$xs] / double([llength $xs])}]
        set found ""
        for {set k 0} {$k < 2000 && $found eq ""} {incr k} {
            foreach x [list [expr {$want + $k * 0.1}] [expr {$want - $k * 0.1}]] {
                set free 1
                dict for {other trunk} $trunks {
                    lassign $trunk ox oc0 oc1
                    if {$c0 <= $oc1 && $oc0 <= $c1 && abs($x - $ox) < $rule(trunk_pitch)} {
                        set free 0
                        break
                    }
                }
                foreach block $blocks {
                    lassign $block bnet bx0 bx1 bc0 bc1 what
                    if {$bnet eq $net || $x < $bx0 || $x > $bx1} { continue }
                    if {($what eq "band" && $c0 <= $bc0 && $bc1 <= $c1) ||
                        ($what eq "channel" && $c0 <= $bc0 && $bc0 <= $c1)} {
                        set free 0
                    }
                }
                if {$free} {
                    set found $x
                    break
                }
            }
        }
        if {$found eq ""} { error "no column for the trunk of $net" }
        dict set trunks $net [list [snap5 $found] $c0 $c1]
    }
    return $trunks
}

# Tracks of one channel part share a lane where their spans are apart.
proc pack_tracks {parts trunks} {
    set slots [dict create]
    dict for {key straps} $parts {
        set lanes {}
        set assigned [dict create]
        dict for {net xs} $straps {
            if {[dict exists $trunks $net]} { lappend xs [lindex [dict get $trunks $net] 0] }
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
            set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
            set lane 0
            foreach spans $lanes {
                set clash 0
                foreach span $spans {
                    lassign $span s0 s1
                    if {$x0 < $s1 + 0.4 && $s0 < $x1 + 0.4} {
                        set clash 1
                        break
                    }
                }
                if {!$clash} { break }
                incr lane
            }
            if {$lane == [llength $lanes]} { lappend lanes {} }
            lset lanes $lane [concat [lindex $lanes $lane] [list [list $x0 $x1]]]
            dict set assigned $net [list $lane $x0 $x1]
        }
        dict set slots $key [dict create count [llength $lanes] tracks $assigned]
    }
    return $slots
}

# Stacks channels and bands from y = 0 and gives each track its height.
proc stack_bands {built slots} {
    global rule
    set count [llength $built]
    set y 0.0
    set channels {}
    set stacked {}
    for {set c 0} {$c <= $count} {incr c} {
        set lower [dict get $slots $c,lower]
        set upper [dict get $slots $c,upper]
        set n [expr {[dict get $lower count] + [dict get $upper count]}]
        set height [expr {$n > 0 ? 2 * $rule(clear) + ($n - 1) * $rule(track_pitch) : 0}]
        if {$c > 0 && $c < $count} {
            set height [expr {max($height, [dict get [lindex $built $c] space])}]
        }
        set track_y [dict create]
        foreach part {lower upper} offset [list 0 [dict get $lower count]] {
            dict for {net track} [dict get [set $part] tracks] {
                lassign $track lane x0 x1
                set ty [expr {$y + $rule(clear) + ($lane + $offset) * $rule(track_pitch)}]
                dict set track_y $part $net [list $ty $x0 $x1]
            }
        }
        lappend channels $track_y
        set y [expr {$y + $height}]
        if {$c < $count} {
            set band [lindex $built $c]
            set base [expr {$y - [dict get $band ymin]}]
            dict set band base $base
            lappend stacked $band
            set y [expr {$base + [dict get $band ymax]}]
        }
    }
    return [list $stacked $channels $y]
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

proc draw_channels {built channels parts trunks} {
    global rule
    set trunk_y [dict create]
    set c 0
    foreach track_y $channels {
        foreach part {lower upper} dir {up down} index [list [expr {$c - 1}] $c] {
            if {$index < 0 || $index >= [llength $built]} { continue }
            set band [lindex $built $index]
            set base [dict get $band base]

            # straps
            foreach terminal [dict get $band terminals] {
                lassign $terminal net x y tdir layer
                if {$tdir ne $dir} { continue }
                set y [expr {$y + $base}]
                set ty [lindex [dict get $track_y $part $net] 0]
                if {$layer eq "m4"} {
                    set end [expr {$dir eq "up" ? $ty + 0.25 : $ty - 0.25}]
                    draw_rect m4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $end
                    via4to2_at $x $ty
                } else {
                    set h [expr {$rule(strap) / 2.0}]
                    set end [expr {$dir eq "up" ? $ty + 0.16 : $ty - 0.16}]
                    draw_rect m1 [expr {$x - $h}] $y [expr {$x + $h}] $end
                    via1_at $x $ty
                }
            }

            # tracks
            if {![dict exists $track_y $part]} { continue }
            dict for {net track} [dict get $track_y $part] {
                lassign $track ty x0 x1
                set h [expr {$rule(track) / 2.0}]
                draw_rect m2 $x0 [expr {$ty - $h}] $x1 [expr {$ty + $h}]
                if {[dict exists $trunks $net]} {
                    via2_at [lindex [dict get $trunks $net] 0] $ty
                    dict lappend trunk_y $net $ty
                } elseif {[llength [dict get $parts $c,$part $net]] < 2} {
                    puts "warning: $net has a single strap in channel $c"
                }
            }
        }
        incr c
    }
    return $trunk_y
}

proc draw_trunks {trunks trunk_y top} {
    global ports rule
    set h [expr {$rule(trunk) / 2.0}]
    dict for {net trunk} $trunks {
        set x [lindex $trunk 0]
        set ys [dict get $trunk_y $net]
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        if {![dict exists $ports $net]} {
            draw_rect m3 [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
            continue
        }

        # ports run to their edge and are labelled there
        if {[dict get $ports $net] eq "bottom"} {
            set y0 0.0
            set label_y 0.4
        } else {
            set y1 $top
            set label_y [expr {$top - 0.4}]
        }
        draw_rect m3 [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
        box values [snap5 [expr {$x - $h}]]um [snap5 [expr {$label_y - 0.4}]]um \
            [snap5 [expr {$x + $h}]]um [snap5 [expr {$label_y + 0.4}]]um
        label $net c m3
        port make
    }
}

proc draw_row_extras {built} {
    global rule
    foreach band $built {
        set base [dict get $band base]
        foreach row [dict get $band segments] {
            set kind [dict get $row kind]

            # taps
            foreach tap [dict get $row taps] {
                lassign $tap x y0 y1
                draw_tap $kind $x [expr {$y0 + $base}] [expr {$y1 + $base}]
            }

            # The generator leaves a snake's end contacts without mcon.
            if {$kind eq "res"} {
                foreach item [dict get $row items] {
                    lassign $item cell ox oy - info
                    foreach end [dict get $info ends] {
                        lassign $end x0 y0 x1 y1
                        set x0 [expr {$x0 + $ox}]
                        set x1 [expr {$x1 + $ox}]
                        set y0 [expr {$y0 + $oy + $base}]
                        set y1 [expr {$y1 + $oy + $base}]
                        draw_rect mcon [expr {$x0 + 0.08}] [expr {$y0 + 0.085}] \
                            [expr {$x1 - 0.08}] [expr {$y1 - 0.085}]
                        draw_rect m1 [expr {$x0 + 0.05}] [expr {$y0 + 0.025}] \
                            [expr {$x1 - 0.05}] [expr {$y1 - 0.025}]
                    }
                }
            }

            # one nwell over each PMOS row
            if {$kind in {pmv plv}} {
                set margin [expr {$kind eq "pmv" ? $rule(well_mv) : $rule(well_lv)}]
                set boxes [dict get $row diff]
                foreach item [dict get $row items] {
                    lassign $item cell ox oy - info
                    lassign [dict get $info outline] bx0 by0 bx1 by1
                    lappend boxes [list [expr {$bx0 + $ox}] [expr {$by0 + $oy}] \
                        [expr {$bx1 + $ox}] [expr {$by1 + $oy}]]
                }
                set x0 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]]
                set y0 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]]
                set x1 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]]
                set y1 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]]
                draw_rect nwell [expr {$x0 - $margin}] [expr {$y0 + $base - $margin}] \
                    [expr {$x1 + $margin}] [expr {$y1 + $base + $margin}]
            }
        }
    }
}

# One m2 label at the middle of each labelled net's first track. A 1.8 V
# device on an unlisted inner net stops the drawing, because the stage would
# otherwise leave it out of the stress figure.
proc label_inner_nets {channels} {
    global devices ports net_labels
    dict for {device line} $devices {
        lassign $line kind - - - nets
        if {$kind ni {nlv plv}} { continue }
        foreach net $nets {
            if {![dict exists $ports $net] && ![dict exists $net_labels $net]} {
                error "$device: inner net $net of a 1.8 V device has no label"
            }
        }
    }

    dict for {net label} $net_labels {
        set found ""
        foreach track_y $channels {
            foreach part {lower upper} {
                if {$found eq "" && [dict exists $track_y $part $net]} {
                    set found [dict get $track_y $part $net]
                }
            }
        }
        if {$found eq ""} { error "labelled net $net has no track" }
        lassign $found ty x0 x1
        set x [snap5 [expr {($x0 + $x1) / 2.0}]]
        set y [snap5 $ty]
        box values ${x}um ${y}um ${x}um ${y}um
        label $label c m2
    }
}

proc draw_core {} {
    global bands ports devices placed

    set placed [dict create]
    set built {}
    foreach band $bands { lappend built [build_band $band] }

    # every finger of the table placed once
    dict for {device line} $devices {
        set want [lindex $line 3]
        set have [expr {[dict exists $placed $device] ? [dict get $placed $device] : 0}]
        if {$want != $have} { error "$device: $have of $want fingers placed" }
    }

    set parts [channel_straps $built]
    set trunks [place_trunks $built $parts]
    dict for {port edge} $ports {
        if {![dict exists $trunks $port]} { error "port $port reaches no device" }
    }
    set slots [pack_tracks $parts $trunks]
    lassign [stack_bands $built $slots] built channels top

    load loizcd_core
    foreach band $built {
        set base [dict get $band base]
        foreach item [dict get $band items] {
            lassign $item cell ox oy
            set y [expr {$oy + $base}]
            box values [snap5 $ox]um [snap5 $y]um [snap5 $ox]um [snap5 $y]um
            getcell $cell child 0 0
        }
    }
    set trunk_y [draw_channels $built $channels $parts $trunks]
    draw_trunks $trunks $trunk_y $top
    draw_row_extras $built
    label_inner_nets $channels
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

# The GDS is written only when the whole drawing succeeds, so that make never
# keeps a partial core.
if {[catch {
    cellname create loizcd_core
    draw_core
    load loizcd_core
    select top cell
    puts "core outline [bbox_um] um"
    gds write loizcd_core.gds
} problem]} {
    puts "ERROR $problem\n$::errorInfo"
}
quit -noprompt
