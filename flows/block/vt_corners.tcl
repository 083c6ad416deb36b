# Threshold-layer corners across the shared VPWR edge of two flipped rows.
# Sourced by pnr.tcl after detailed placement; `vt_corners_fix masters` moves cells.
#
# The kit's cells and our static CMOS cells draw hvtp as a full-width band up to
# the top (VPWR) edge; our SDPL cells (lvt pfets, lvtn kept 0.38 um off the edge),
# taps and fills draw none there. Where a row (N) and the flipped row above it (FS)
# meet, a cell boundary with the band on its left below and on its right above,
# and on neither of the other two sides (or the mirror image), makes the two
# bands touch at one point: hvtp.1 / hvtp.2 in the kit's KLayout decks (Magic
# does not flag it). No cell can avoid it on its own (an SDPL cell cannot carry
# hvtp at its top edge, a kit cell always does), so placement keeps it out, as
# implant rules are kept in any multi-Vt flow: the banded cell at each corner
# gets one site of placement padding on the side facing the corner and detailed
# placement runs again (taps stay where they are), until no corner is left.
#
# masters: names of the masters whose hvtp band reaches the top edge over their
# full width (block.py derives them from the GDS and rejects any other profile).

proc vt_site_classes {row masters} {
    # per site of the row: 1 = under a master with hvtp at its top edge, else 0;
    # and the instance occupying each site ("" when free)
    set site_w [[$row getSite] getWidth]
    set n [$row getSiteCount]
    set x0 [lindex [$row getOrigin] 0]
    set bb [$row getBBox]
    set cls [lrepeat $n 0]
    set own [lrepeat $n ""]
    foreach inst $::vt_insts {
        set ib [$inst getBBox]
        if {[$ib yMin] != [$bb yMin]} { continue }
        set s0 [expr {([$ib xMin] - $x0) / $site_w}]
        set s1 [expr {([$ib xMax] - $x0 + $site_w - 1) / $site_w}]
        set c [expr {[lsearch -exact $masters [[$inst getMaster] getName]] >= 0}]
        for {set s [expr {max($s0, 0)}]} {$s < min($s1, $n)} {incr s} {
            lset cls $s $c
            lset own $s $inst
        }
    }
    return [list $cls $own]
}

proc vt_row_pairs {} {
    # (lower N row, upper FS row) pairs that share a VPWR edge
    set rows [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} \
                  [[ord::get_db_block] getRows]]
    set pairs {}
    for {set i 0} {$i + 1 < [llength $rows]} {incr i} {
        set lo [lindex $rows $i]
        set up [lindex $rows [expr {$i + 1}]]
        if {[$lo getOrient] eq "R0" && [$up getOrient] eq "MX"
            && [[$lo getBBox] yMax] == [[$up getBBox] yMin]} {
            lappend pairs [list $lo $up]
        }
    }
    return $pairs
}

proc vt_corner_list {masters} {
    # every bad corner: {lower row, upper row, site index of the boundary}
    set bad {}
    foreach pair [vt_row_pairs] {
        lassign $pair lo up
        lassign [vt_site_classes $lo $masters] a _
        lassign [vt_site_classes $up $masters] b _
        for {set s 1} {$s < [llength $a]} {incr s} {
            set ll [lindex $a [expr {$s - 1}]]
            set lr [lindex $a $s]
            set ul [lindex $b [expr {$s - 1}]]
            set ur [lindex $b $s]
            if {$ll != $lr && $ul != $ur && $ll != $ul} { lappend bad [list $lo $up $s] }
        }
    }
    return $bad
}

proc vt_corners_fix {masters} {
    # each round: pad the banded cell at every corner by one site on the side
    # facing the corner, then detailed placement again (it moves the cells)
    set ::vt_insts [[ord::get_db_block] getInsts]
    set bad [vt_corner_list $masters]
    set found [llength $bad]
    set padded {}
    for {set round 0} {$round < 5 && [llength $bad] > 0} {incr round} {
        foreach corner $bad {
            lassign $corner lo up s
            lassign [vt_site_classes $lo $masters] a lown
            lassign [vt_site_classes $up $masters] b uown
            set sm [expr {$s - 1}]
            # exactly two opposite quadrants carry the band; pad the movable one(s)
            foreach {cls inst side} [list [lindex $b $s] [lindex $uown $s] left \
                                          [lindex $b $sm] [lindex $uown $sm] right \
                                          [lindex $a $s] [lindex $lown $s] left \
                                          [lindex $a $sm] [lindex $lown $sm] right] {
                if {!$cls || $inst eq "" || [$inst getPlacementStatus] in {FIXED LOCKED FIRM COVER}} { continue }
                set key "[$inst getName] $side"
                if {![dict exists $padded $key]} { dict set padded $key 0 }
                dict incr padded $key
                set_placement_padding -instances [get_cells [$inst getName]] -$side [dict get $padded $key]
            }
        }
        detailed_placement
        set ::vt_insts [[ord::get_db_block] getInsts]
        set bad [vt_corner_list $masters]
    }
    puts "PNR_VT_CORNERS found $found padded [dict size $padded] left [llength $bad]"
    return [llength $bad]
}
