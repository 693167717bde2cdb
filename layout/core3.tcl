# core3 in Magic: three folded pairs with cells, reference cells, precharge and latches
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core3.tcl

set out [expr {[info exists ::env(CORE3_OUT)] ? $::env(CORE3_OUT) : "build/layout"}]
file mkdir $out

# device cells
# Generated before the units change, because the generators draw at the wrong scale under units microns.
# Each guard ring has one diffusion contact and one mcon, both on its bottom side. A ring
# contacted all round extracts as hundreds of resistors on VSS and VDD and adds nothing
# at these currents.
proc mosfet {key gen w l nf {extra {}}} {
    global dev
    set params [list w $w l $l nf $nf guard 1 botc 0 glc 0 grc 0 gtc 0 tbcov 40 viagb 0 {*}$extra]
    set cell [magic::gencell_makecell sky130::$gen {*}$params]
    set fb [cellname list property $cell FIXED_BBOX]
    # Without a bottom gate contact the generator moves the channel down inside its ring.
    set pfet [string match *pfet* $gen]
    set thick [string match *g5v0d10v5* $gen]
    dict set dev $key [dict create cell $cell w $w l $l nf $nf pfet $pfet thick $thick \
        gate_gap [expr {$pfet ? 0.32 : 0.275}] shift [expr {$pfet ? -0.18 : -0.155}] \
        llx [expr {[lindex $fb 0] * 0.005}] lly [expr {[lindex $fb 1] * 0.005}] \
        urx [expr {[lindex $fb 2] * 0.005}] ury [expr {[lindex $fb 3] * 0.005}]]
}

# device sizes: w per finger, l, fingers (the access device w, l)
set access_size   {0.42 1}
set iso_size      {1 0.5 1}
set latch_n_size  {2 0.5 1}
set latch_p_size  {2 0.35 2}
set switch_n_size {2 0.15 1}
set switch_p_size {5 0.15 1}
set detector_size {0.42 0.15 1}

set dev [dict create]
lassign $access_size access_w access_l
set access [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 w $access_w l $access_l nf 1 guard 0 botc 0]
load $access
select top cell
set access_fb [box values]
set storage [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 3.4 l 3.4]
set storage_fb [cellname list property $storage FIXED_BBOX]

mosfet rs   sky130_fd_pr__nfet_01v8_lvt 0.84 0.15 1
mosfet rd   sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 1
mosfet rp   sky130_fd_pr__pfet_01v8_lvt 0.42 0.35 1
mosfet eqp  sky130_fd_pr__pfet_01v8_lvt 1    0.35 1
mosfet eqn  sky130_fd_pr__nfet_01v8_lvt 1    0.15 1
mosfet pc   sky130_fd_pr__nfet_01v8_lvt 0.6  0.15 1
mosfet wgn  sky130_fd_pr__nfet_01v8     2    0.15 1
mosfet wgp  sky130_fd_pr__pfet_01v8     2    0.15 1
mosfet iso  sky130_fd_pr__nfet_g5v0d10v5 {*}$iso_size
mosfet ln   sky130_fd_pr__nfet_01v8_lvt {*}$latch_n_size
mosfet lp   sky130_fd_pr__pfet_01v8_lvt {*}$latch_p_size
mosfet swn  sky130_fd_pr__nfet_01v8     {*}$switch_n_size
mosfet swp  sky130_fd_pr__pfet_01v8     {*}$switch_p_size
mosfet pd   sky130_fd_pr__nfet_01v8_lvt {*}$detector_size
mosfet invn sky130_fd_pr__nfet_01v8     0.42 0.15 1
mosfet dbn  sky130_fd_pr__nfet_01v8     0.84 0.15 1
mosfet drn  sky130_fd_pr__nfet_01v8     2    0.15 1
mosfet invp sky130_fd_pr__pfet_01v8     0.84 0.15 1
mosfet dbp  sky130_fd_pr__pfet_01v8     1.68 0.15 1
mosfet drp  sky130_fd_pr__pfet_01v8     2    0.15 1

cellname create core3
load core3
units microns
snap internal

# drawing helpers
proc q {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [q [expr {min($x1, $x2)}]]
    set xb [q [expr {max($x1, $x2)}]]
    set ya [q [expr {min($y1, $y2)}]]
    set yb [q [expr {max($y1, $y2)}]]
    box values $xa $ya $xb $yb
    paint $layer
}

proc patch {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# A pad via is tall, because the pads sit 0.44 um apart; a gate or ring via is wide.
proc via1 {x y {shape tall}} {
    if {$shape eq "tall"} { set w 0.26; set h 0.32 } else { set w 0.32; set h 0.26 }
    patch metal1 $x $y $w $h
    patch metal2 $x $y $w $h
    patch via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    patch metal2 $x $y 0.28 0.37
    patch metal3 $x $y 0.34 0.34
    patch via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    patch metal3 $x $y 0.38 0.34
    patch metal4 $x $y 0.34 0.38
    patch via3 $x $y 0.32 0.32
}

proc place {cell fb x y {orient 0}} {
    box values [q [expr {$x + [lindex $fb 0] * 0.005}]] [q [expr {$y + [lindex $fb 1] * 0.005}]] \
        [q [expr {$x + [lindex $fb 0] * 0.005}]] [q [expr {$y + [lindex $fb 1] * 0.005}]]
    if {$orient == 0} { getcell $cell } else { getcell $cell $orient }
}

# ports in the schematic's order
set order {bl0 blb0 bl1 blb1 bl2 blb2 sl0 slb0 sl1 slb1 sl2 slb2}
for {set r 0} {$r < 16} {incr r} { lappend order wl$r }
lappend order dwle dwlo pre wde din0 din1 din2 iso sae sae_b pend VHALF VDD VSS

proc tag {name layer x y} {
    global order
    patch $layer $x $y 0.1 0.1
    box values [q [expr {$x - 0.05}]] [q [expr {$y - 0.05}]] [q [expr {$x + 0.05}]] [q [expr {$y + 0.05}]]
    label $name c $layer
    set index [lsearch -exact $order $name]
    if {$index >= 0} { port make [expr {$index + 1}] }
}

# floorplan
# Bit-lines sit on a 4 um pitch: left dummy at 0, bl0 4, blb0 8, ... blb2 24, right dummy 28.
set pitch 8.0
set centres {6.0 14.0 22.0}
# Rows are 6.6 um because the storage-node island must keep 1.2 um from the plate and
# 1.34 um from the next capacitor.
set row_height 6.6
set array_base 0.0
set array_top [expr {$array_base + 18 * $row_height}]
set left_edge -1.6
set right_edge 29.6

# array rows: 0 dwlo (reference on bl), 1 dwle (reference on blb), 2 + r word line r
set rows {}
lappend rows [list dwlo ref_bl]
lappend rows [list dwle ref_blb]
for {set r 0} {$r < 16} {incr r} {
    lappend rows [list wl$r [expr {$r % 2 == 0 ? "bl" : "blb"}]]
}

# Each cell's device sits between its own line and the neighbouring line, with the storage
# node on the neighbour's side, so Cd couples each cell to the neighbouring pair as in the
# array model. Reference cells sit inside their pair.
set access_pad [expr {$access_l / 2.0 + 0.145}]
set index 0
foreach row $rows {
    lassign $row word side
    set y0 [expr {$array_base + $index * $row_height}]
    set device_y [expr {$y0 + 1.5}]
    set cap_y [expr {$y0 + 2.5}]
    set island_y [expr {$cap_y + 3.3}]
    set gate_y [expr {$device_y + 0.485}]

    # word line and capacitor plate
    rect metal1 -0.6 [expr {$gate_y - 0.115}] 28.6 [expr {$gate_y + 0.115}]
    tag $word metal1 -0.45 $gate_y
    rect metal3 $left_edge [expr {$cap_y - 1.9}] $right_edge [expr {$cap_y + 1.9}]

    # Substrate taps at both ends of the row, tied to the plate. Every cell lies within
    # 12 um of one (LU.2 allows 15 um), and a continuous strip extracted as 10,000 resistors.
    set tap_y [expr {$y0 + 0.45}]
    foreach {tap_x via_x} {0.1 -1.15 28.9 29.15} {
        patch mvpsubdiff $tap_x $tap_y 0.41 0.41
        patch mvpsubdiffcont $tap_x $tap_y 0.17 0.17
        rect locali [expr {min($tap_x, $via_x) - 0.17}] [expr {$tap_y - 0.165}] [expr {max($tap_x, $via_x) + 0.17}] [expr {$tap_y + 0.165}]
        patch viali $via_x $tap_y 0.17 0.17
        via1 $via_x $tap_y wide
        via2 $via_x $tap_y
    }
    rect metal3 29.0 [expr {$tap_y - 0.17}] 29.3 [expr {$y0 + 0.8}]
    foreach centre $centres pair {0 1 2} {
        switch $side {
            bl      { set x [expr {$centre - 4.0}]; set line [expr {$centre - 2.0}]; set node_x [expr {$x - $access_pad}]; set drain_x [expr {$x + $access_pad}]; set net sn${pair}_[string range $word 2 end] }
            blb     { set x [expr {$centre + 4.0}]; set line [expr {$centre + 2.0}]; set node_x [expr {$x + $access_pad}]; set drain_x [expr {$x - $access_pad}]; set net sn${pair}_[string range $word 2 end] }
            ref_bl  { set x [expr {$centre - 1.25}]; set line [expr {$centre - 2.0}]; set node_x [expr {$x + $access_pad}]; set drain_x [expr {$x - $access_pad}]; set net rsn$pair }
            ref_blb { set x [expr {$centre + 1.25}]; set line [expr {$centre + 2.0}]; set node_x [expr {$x - $access_pad}]; set drain_x [expr {$x + $access_pad}]; set net rsnb$pair }
        }
        place $access $access_fb $x [expr {$device_y + 0.155}]
        place $storage $storage_fb [expr {$x + 0.73}] $cap_y

        # drain to its line
        rect metal1 $drain_x [expr {$device_y - 0.21}] $line [expr {$device_y + 0.21}]
        via1 $line $device_y

        # A reference cell's strap runs on past its line to an array cell's length,
        # because the strap beside the word line sets the line's word-line coupling, and a
        # short one left bl 0.14 fF ahead and every latch leaning about -8 mV.
        if {[string match ref_* $side]} {
            set strap [expr {abs($line - $drain_x)}]
            set reach [expr {$line + ($line > $drain_x ? 1 : -1) * (2.0 - $access_pad - $strap)}]
            rect metal1 $line [expr {$device_y - 0.21}] $reach [expr {$device_y + 0.21}]
        }

        # storage node up to the top plate through an island in the plate layer
        via1 $node_x $device_y
        rect metal2 [expr {$node_x - 0.1}] $device_y [expr {$node_x + 0.1}] $island_y
        via2 $node_x $island_y
        via3 $node_x $island_y
        patch metal3 $node_x $island_y 0.5 0.5
        rect metal4 [expr {$node_x - 0.17}] [expr {$cap_y + 1.2}] [expr {$node_x + 0.17}] [expr {$island_y + 0.19}]
        tag $net metal4 $node_x [expr {$cap_y + 1.2}]
    }
    incr index
}

# plate strap to VSS on the left
rect metal3 $left_edge [expr {$array_base + 0.2}] -0.7 [expr {$array_top - 0.6}]

# periphery rows, from the array down
# Each entry: name, device, x from the pair centre, pad nets left to right, gate net.
# The two-finger switches and drivers are drawn as two devices in one shared ring, because
# at L 0.15 the generator puts the second finger's gate contact at the bottom.
# Rows marked down are turned over, so their pads go up and their gates down.
# The latch pfets' inner pads keep 0.44 um from the pfet switches' in their shared channel.
set latch_p_offset [expr {1.01 + [lindex $latch_p_size 1] + 0.29}]
set periphery [subst {
    {up   {{xrs_bl rs -1.2 {VHALF rsn} pre} {xrs_blb rs 1.2 {rsnb VHALF} pre}}}
    {up   {{xrd_bl rd -1.2 {rsn rsn} pre_b} {xrd_blb rd 1.2 {rsnb rsnb} pre_b}}}
    {up   {{xrp_bl rp -1.2 {VHALF rsn} pre_b} {xrp_blb rp 1.2 {rsnb VHALF} pre_b}}}
    {up   {{xpp_bl eqp -2.5 {VHALF bl} pre_b} {xeq_p eqp 0 {bl blb} pre_b} {xpp_blb eqp 2.5 {blb VHALF} pre_b}}}
    {up   {{xpc_bl pc -2.2 {VHALF bl} pre} {xeq_n eqn 0 {bl blb} pre} {xpc_blb pc 2.2 {blb VHALF} pre}}}
    {up   {{xwg_bl_n wgn -2.5 {din_t bl} wde} {xwg_blb_n wgn 2.5 {blb din_c} wde}}}
    {up   {{xwg_bl_p wgp -2.5 {din_t bl} wde_b} {xwg_blb_p wgp 2.5 {blb din_c} wde_b}}}
    {up   {{xiso_bl iso -1.6 {bl sl} iso} {xiso_blb iso 1.6 {slb blb} iso}}}
    {up   {{xn_sl ln -1.6 {tail_n sl} cross_slb} {xn_slb ln 1.6 {slb tail_n} cross_sl}}}
    {down {{xsw_n_a swn -0.79 {VSS tail_n} sae} {xsw_n_b swn 0.79 {tail_n VSS} sae}}}
    {up   {{xsw_p_a swp -0.79 {VDD tail_p} sae_b} {xsw_p_b swp 0.79 {tail_p VDD} sae_b}}}
    {down {{xp_sl lp -$latch_p_offset {tail_p sl tail_p} cross_slb} {xp_slb lp $latch_p_offset {tail_p slb tail_p} cross_sl}}}
    {up   {{xpd_a1 pd -2.37 {pend pd_a} sl} {xpd_a2 pd -0.79 {pd_a VSS} cross_slb}
           {xpd_b2 pd 0.79 {VSS pd_b} cross_sl} {xpd_b1 pd 2.37 {pd_b pend} slb}}}
    {up   {{xpre_n invn -2.2 {pre_b VSS} pre} {xwde_n invn 0 {wde_b VSS} wde} {xdb_n dbn 2.2 {din_b VSS} din}}}
    {up   {{xdt_n drn -1.2 {din_t VSS} din_b} {xdc_n drn 1.2 {din_c VSS} din_t}}}
    {up   {{xpre_p invp -2.4 {pre_b VDD} pre} {xwde_p invp 0 {wde_b VDD} wde} {xdb_p dbp 2.4 {din_b VDD} din}}}
    {up   {{xdt_p_a drp -2.37 {VDD din_t} din_b} {xdt_p_b drp -0.79 {din_t VDD} din_b}
           {xdc_p_b drp 0.79 {VDD din_c} din_t} {xdc_p_a drp 2.37 {din_c VDD} din_t}}}
}]

# Channel tracks, top to bottom. Nets that leave a channel downward sit on the upper
# tracks and nets that enter from below on the lower ones, so stubs never meet.
# a|b shares one track between the left and right halves of a pair. The latch gates
# reach the far node on the cross tracks.
set channels {
    {stack VHALF pre}
    {rsn|rsnb VHALF VSS pre_b}
    {rsn|rsnb VSS pre_b}
    {rsn|rsnb VHALF VDD pre_b}
    {bl blb VDD VHALF pre}
    {bl blb VHALF VSS wde}
    {bl|blb VSS din_t|din_c wde_b}
    {bl|blb VDD din_t|din_c iso}
    {bl|blb sl|slb VSS cross_slb cross_sl}
    {sl|slb tail_n VSS}
    {sae sae_b}
    {VDD tail_p sl|slb VDD_up}
    {cross_slb cross_sl VSS sl|slb}
    {pend VSS pd_a|pd_b pre wde din0 din1 din2}
    {pre_b wde_b din_b VSS din_t}
    {din_t|din_c VSS pre wde din0 din1 din2}
    {pre_b wde_b VDD din_b din_t}
    {din_t|din_c VDD}
}

# vertical nets on metal4, from the pair centre, and the globals at the left edge
# The write data follows din at every access, reads too, so din_t and din_c run in the
# middle of the pair and a supply track separates them from the lines in the write-gate
# channels. Beside the lines they coupled 4.8 fF into each. Each line runs between two
# VSS shields, which also keep pre_b's edge off bl alone.
set slots {bl -2.0 blb 2.0 sl -2.0 slb 2.0 rsn -0.5 rsnb 0.5 pre_b -3.5 wde_b 3.5 din_t -0.7 din_c 0.7 din_b 0}
set shields {-2.75 -1.36 1.36 2.75}
set globals {VSS -1.1 VDD -1.8 VHALF -2.5 pre -3.2 wde -3.9 sae -4.6 sae_b -5.3 din0 -6.0 din1 -6.7 din2 -7.4
    iso -8.1 pend -8.8}

set track_pitch 0.7
set y [expr {$array_base - 0.6}]
set channel_y {}
set row_y {}
set channel_number 0
foreach tracks $channels {
    set ys {}
    foreach track $tracks {
        set y [expr {$y - 0.5}]
        foreach name [split $track |] { dict set ys $name $y }
        set y [expr {$y - 0.2}]
    }
    lappend channel_y $ys
    set y [expr {$y - 0.3}]
    if {$channel_number < [llength $periphery]} {
        set height 0
        foreach device [lindex $periphery $channel_number 1] {
            set d [dict get $dev [lindex $device 1]]
            set height [expr {max($height, [dict get $d ury] - [dict get $d lly] + 0.17)}]
        }
        lappend row_y [list [expr {$y - 0.2}] $height]
        set y [expr {$y - $height - 0.6}]
    }
    incr channel_number
}
set bottom [expr {$y - 0.3}]

# track use: net -> channel -> list of x
set uses [dict create]
proc use {net channel x} {
    global uses
    dict lappend uses $net $channel [q $x]
}
proc track_y {channel net} {
    global channel_y
    set ys [lindex $channel_y $channel]
    if {![dict exists $ys $net]} { error "channel $channel has no track for $net" }
    return [dict get $ys $net]
}
proc stub {net channel x y shape} {
    set ty [track_y $channel $net]
    via1 $x $y $shape
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty
    via2 $x $ty
    use $net $channel $x
}

# periphery devices
set row_number 0
foreach row $periphery {
    lassign $row direction devices
    lassign [lindex $row_y $row_number] top height
    set above $row_number
    set below [expr {$row_number + 1}]
    foreach centre $centres pair {0 1 2} {
        foreach device $devices {
            lassign $device name key offset pads gate
            set d [dict get $dev $key]
            dict with d {
                set x [expr {$centre + $offset}]
                set y [expr {$top - 0.085 - $ury}]
                set ring_half $urx
                set pad_pitch [expr {$l + 0.29}]
                set gate_rise [expr {$w / 2.0 + $gate_gap}]
                if {$direction eq "up"} {
                    place $cell [list [expr {$llx / 0.005}] [expr {$lly / 0.005}]] $x $y
                    set pad_y [expr {$y + $shift}]
                    set gate_y [expr {$pad_y + $gate_rise}]
                    set ring_y [expr {$y + $lly}]
                    set pad_channel $below
                    set gate_channel $above
                } else {
                    place $cell [list [expr {$llx / 0.005}] [expr {$lly / 0.005}]] $x $y 180
                    set pad_y [expr {$y - $shift}]
                    set gate_y [expr {$pad_y - $gate_rise}]
                    set ring_y [expr {$y - $lly}]
                    set pad_channel $above
                    set gate_channel $below
                }
            }
            if {[string match *_a $name] || [string match *_b $name]} {
                rect metal1 [expr {$x - $ring_half}] [expr {$ring_y - 0.115}] [expr {$x + $ring_half}] [expr {$ring_y + 0.115}]
            }
            if {$nf == 2} {
                rect metal1 [expr {$x - $pad_pitch / 2 - 0.145}] [expr {$gate_y - 0.115}] \
                    [expr {$x + $pad_pitch / 2 + 0.145}] [expr {$gate_y + 0.115}]
            }

            # pads, ring and gate to their channels
            set j 0
            foreach net $pads {
                set px [expr {$x + ($j - $nf / 2.0) * $pad_pitch}]
                stub $net $pad_channel $px $pad_y tall
                incr j
            }
            set outer [expr {$offset > 0 ? 1 : -1}]
            set ring_x [expr {$x + $outer * ($ring_half - 0.1)}]
            set ring_net [expr {[dict get $dev $key pfet] ? "VDD" : "VSS"}]
            if {$ring_net eq "VDD" && $direction eq "down" && [dict exists [lindex $channel_y $pad_channel] VDD_up]} {
                set ring_net VDD_up
            }
            stub $ring_net $pad_channel $ring_x $ring_y wide

            # the ring's one mcon, in its corner beside the stub
            set contact_x [expr {$x + $outer * $ring_half}]
            patch viali $contact_x $ring_y 0.17 0.17
            patch metal1 $contact_x $ring_y 0.29 0.23
            set gate_net $gate
            if {$gate eq "din"} { set gate_net din$pair }
            stub $gate_net $gate_channel $x $gate_y wide
        }
    }

    # one well for every pfet row
    set pfet 0
    foreach device $devices { if {[dict get $dev [lindex $device 1] pfet]} { set pfet 1 } }
    if {$pfet} {
        rect nwell [expr {$left_edge + 1.0}] [expr {$top + 0.2}] [expr {$right_edge - 2.6}] [expr {$top - $height - 0.2}]
    }

    # The isolation devices' thick-oxide areas would sit 0.4 um apart in each pair, under
    # the 0.7 um that hvi spacing needs, so one area covers the row.
    set thick 0
    foreach device $devices { if {[dict get $dev [lindex $device 1] thick]} { set thick 1 } }
    if {$thick} {
        rect hvi [expr {$left_edge + 3.0}] [expr {$top + 0.25}] [expr {$right_edge - 3.0}] [expr {$top - $height - 0.25}]
    }
    incr row_number
}

# lines from the array into the first channel
foreach centre $centres pair {0 1 2} {
    foreach {net offset from} [list bl -2.0 $array_top blb 2.0 $array_top rsn [expr {$access_pad - 1.25}] [expr {$array_base + 5.8}] rsnb [expr {1.25 - $access_pad}] [expr {$array_base + $row_height + 5.8}]] {
        set x [expr {$centre + $offset}]
        set ty [track_y 0 stack]
        rect metal2 [expr {$x - 0.15}] $from [expr {$x + 0.15}] $ty
        via2 $x $ty
        use $net 0 $x
    }
}
foreach x {0.0 28.0} {
    set ty [track_y 0 VHALF]
    rect metal2 [expr {$x - 0.15}] $array_top [expr {$x + 0.15}] $ty
    via2 $x $ty
    use VHALF 0 $x
}

# Local nets: a track segment in each channel, joined by the net's metal4 line.
# The first channel's "stack" track holds the line ends, which carry their own via3.
foreach centre $centres pair {0 1 2} {
    foreach {net slot} $slots {
        set mx [expr {$centre + $slot}]
        set ys {}
        set per_channel [dict create]
        foreach {channel x} [dict get $uses $net] {
            if {abs($x - $centre) <= 4.0} { dict lappend per_channel $channel $x }
        }
        foreach {cross far} {cross_slb slb cross_sl sl} {
            if {$net ne $far} { continue }
            foreach {channel x} [dict get $uses $cross] {
                if {abs($x - $centre) <= 4.0} { lappend ys [track_y $channel $cross] }
            }
        }
        dict for {channel xs} $per_channel {
            if {$channel == 0} { set ty [track_y 0 stack] } else { set ty [track_y $channel $net] }
            lappend xs $mx
            rect metal3 [expr {min([tcl::mathfunc::min {*}$xs]) - 0.2}] [expr {$ty - 0.17}] \
                [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, [tcl::mathfunc::min {*}$xs] + 0.6)}] [expr {$ty + 0.17}]
            via3 $mx $ty
            lappend ys $ty
        }
        if {[llength $ys] > 0} {
            rect metal4 [expr {$mx - 0.17}] [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] \
                [expr {$mx + 0.17}] [expr {max([tcl::mathfunc::max {*}$ys] + 0.19, [tcl::mathfunc::min {*}$ys] + 0.6)}]
        }
        # The line ports sit at the latch end, and the latch nodes' at the output end.
        if {$net in {bl blb sl slb}} {
            tag $net$pair metal4 $mx [tcl::mathfunc::min {*}$ys]
            dict set line_end $net [tcl::mathfunc::min {*}$ys]
        }
    }
    # the crossing tracks carry the latch gates to the far node
    foreach {cross net} {cross_slb slb cross_sl sl} {
        set mx [expr {$centre + [dict get $slots $net]}]
        set per_channel [dict create]
        foreach {channel x} [dict get $uses $cross] {
            if {abs($x - $centre) <= 4.0} { dict lappend per_channel $channel $x }
        }
        dict for {channel xs} $per_channel {
            set ty [track_y $channel $cross]
            lappend xs $mx
            rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - 0.17}] \
                [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, [tcl::mathfunc::min {*}$xs] + 0.6)}] [expr {$ty + 0.17}]
            via3 $mx $ty
        }
    }
}

# Line shields on metal4, tied to VSS in the second channel and below the latch
foreach centre $centres {
    foreach offset $shields {
        set x [expr {$centre + $offset}]
        set top_y [expr {[track_y 0 stack] + 0.19}]
        set bottom_y [expr {[track_y 12 VSS] - 0.19}]
        rect metal4 [expr {$x - 0.15}] $bottom_y [expr {$x + 0.15}] $top_y
        foreach channel {1 12} {
            via3 $x [track_y $channel VSS]
            use VSS $channel $x
        }
    }
}

# The latch tails and the detector's middle nodes stay in their own channels.
foreach centre $centres {
    foreach net {tail_n tail_p pd_a pd_b} {
        set per_channel [dict create]
        foreach {channel x} [dict get $uses $net] {
            if {abs($x - $centre) <= 4.0} { dict lappend per_channel $channel $x }
        }
        dict for {channel xs} $per_channel {
            set ty [track_y $channel $net]
            rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - 0.17}] \
                [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, [tcl::mathfunc::min {*}$xs] + 0.6)}] [expr {$ty + 0.17}]
        }
    }
}

# Globals: full tracks joined by a metal4 line at the left edge.
foreach {net slot} $globals {
    set ys {}
    set names [list $net]
    if {$net eq "VDD"} { lappend names VDD_up }
    foreach name $names {
        if {![dict exists $uses $name]} { continue }
        set per_channel [dict create]
        foreach {channel x} [dict get $uses $name] { dict lappend per_channel $channel $x }
        dict for {channel xs} $per_channel {
            if {$channel < 0} { continue }
            set ty [track_y $channel $name]
            lappend xs $slot
            rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - 0.17}] \
                [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, [tcl::mathfunc::min {*}$xs] + 0.6)}] [expr {$ty + 0.17}]
            via3 $slot $ty
            lappend ys $ty
        }
    }
    if {$net eq "VSS"} {
        set plate_y [expr {$array_base + 2.5}]
        via3 $slot $plate_y
        lappend ys $plate_y
    }
    rect metal4 [expr {$slot - 0.17}] [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] \
        [expr {$slot + 0.17}] [expr {max([tcl::mathfunc::max {*}$ys] + 0.19, [tcl::mathfunc::min {*}$ys] + 0.6)}]
    tag $net metal4 $slot [tcl::mathfunc::min {*}$ys]
}

# drawn line from the latch-end port to the farthest cell, for the read benches' wire resistance
foreach net {bl blb} {
    set far [lsearch -index 1 -all -exact $rows $net]
    set cell_y [expr {$array_base + [lindex $far end] * $row_height + 1.5}]
    set stack_y [track_y 0 stack]
    puts [format "%s: metal2 %.2f um by 0.30 um in the array, metal4 %.2f um by 0.34 um to the port" \
        $net [expr {$cell_y - $stack_y}] [expr {$stack_y - [dict get $line_end $net]}]]
}

select top cell
puts "core3 box [box values]"
gds write $out/core3.gds
quit -noprompt
