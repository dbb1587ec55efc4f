# Tap cells for the template's maximum tap pitch (tech/template.py TAP_PITCH_MAX = 29.76 um, from
# LU.a/LU.b). tapcell places a checkerboard: taps of one row stand 2 x distance apart, so distance is
# half the pitch. The template deck's tap-distance rule (R5) checks the result on the placed multiplier alone
# (each topology, stage fit of demo/run_demo.py), not on the routed block.
#
# Wide cells. A cell wider than the free gap between two taps of a row (2 x distance - nt_tap width
# = 28.80 um; e.g. the 4-2 compressors cfa/xm3/x2, which carry their own substrate/well ties) can
# never be legalized between the taps. So each such instance is pre-placed FIRM at a site-aligned row
# location before tapcell, which then leaves out the taps of its pattern that the cell covers.
# The location comes from a quick global placement of the whole design (the wide cell goes where its
# nets want it), snapped to the nearest row position with at least one full tap pitch of row left on
# each side, to the core edge and to another wide cell (the checkerboard's row ends lean on the
# neighbouring rows' taps, so those must not be taken by a wide cell; and no short stretch of row
# can end up without a tap). Every other instance is then reset to unplaced so the flow's own global
# placement starts from scratch. After tapcell, a tap abuts each side of every wide cell (side_taps).
# Note: cut_rows cuts rows only around blocks, not around these standard cells; the rows stay whole.
# Row ends. A tap also stands at both ends of every row (-endcap_master): the half-pitch row cells put their
# first Activ 0.105 um from the cell edge (tech/template.py) and take NW.c (0.31) and pSD.c (0.18) from the NWell and
# pSD of the cell beside them, as every abutted neighbour gives them; at an open row end nothing would (measured:
# one NW.c and one pSD.c marker on the routed multiplier without it).
# Without wide cells this is exactly cut_rows + tapcell.

namespace eval nt_tap {
  variable distance 14.88
  variable master nt_tap

  proc um {block v} { return [expr {round($v * [$block getDbUnitsPerMicron])}] }

  # Allowed origins (in sites from the row origin) for a cell of w sites in a row of n sites, given
  # the wide cells already in that row ({a b} site intervals) and the margin m (sites): a list of
  # closed intervals {lo hi}.
  proc allowed {n w m taken} {
    set free [list [list $m [expr {$n - $m - $w}]]]
    foreach t $taken {
      lassign $t a b
      set bad_lo [expr {$a - $m - $w + 1}]
      set bad_hi [expr {$b + $m - 1}]
      set next {}
      foreach f $free {
        lassign $f lo hi
        if {$bad_lo > $lo} { lappend next [list $lo [expr {min($hi, $bad_lo - 1)}]] }
        if {$bad_hi < $hi} { lappend next [list [expr {max($lo, $bad_hi + 1)}] $hi] }
      }
      set free {}
      foreach f $next { if {[lindex $f 0] <= [lindex $f 1]} { lappend free $f } }
    }
    return $free
  }

  proc place_wide {block wide} {
    variable distance
    set site_rows {}
    foreach row [$block getRows] {
      set bb [$row getBBox]
      lappend site_rows [list $row [$bb xMin] [$bb yMin] [[$row getSite] getWidth] [$row getSiteCount]]
    }
    set margin_dbu [um $block [expr {2 * $distance}]]

    # quick global placement of everything, to learn where the wide cells want to be
    set density 0.6
    if {[info exists ::env(PLACE_DENSITY)] && $::env(PLACE_DENSITY) ne ""} { set density $::env(PLACE_DENSITY) }
    global_placement -skip_io -density $density

    # widest first (hardest to fit), then by name for a deterministic result
    set order [lsort -command {apply {{a b} {
      set d [expr {[[$b getMaster] getWidth] - [[$a getMaster] getWidth]}]
      if {$d != 0} { return $d }
      return [string compare [$a getName] [$b getName]]
    }}} $wide]
    array set taken {}
    foreach inst $order {
      set w_dbu [[$inst getMaster] getWidth]
      lassign [$inst getLocation] gx gy
      set best {}
      foreach r $site_rows {
        lassign $r row x0 y0 sw n
        set w [expr {($w_dbu + $sw - 1) / $sw}]
        set m [expr {($margin_dbu + $sw - 1) / $sw}]
        set k [expr {round(double($gx - $x0) / $sw)}]
        set key [$row getName]
        if {![info exists taken($key)]} { set taken($key) {} }
        foreach f [allowed $n $w $m $taken($key)] {
          lassign $f lo hi
          set kk [expr {min(max($k, $lo), $hi)}]
          set x [expr {$x0 + $kk * $sw}]
          set cost [expr {abs($x - $gx) + abs($y0 - $gy)}]
          if {$best eq {} || $cost < [lindex $best 0]} {
            set best [list $cost $row $x $y0 $kk $w]
          }
        }
      }
      if {$best eq {}} {
        error "tapcell.tcl: no free row position for wide cell [$inst getName] ([[$inst getMaster] getName])"
      }
      lassign $best cost row x y kk w
      lappend taken([$row getName]) [list $kk [expr {$kk + $w}]]
      $inst setOrient [$row getOrient]
      $inst setLocation $x $y
      $inst setPlacementStatus FIRM
      puts "tapcell.tcl: wide cell [$inst getName] ([[$inst getMaster] getName]) FIRM at\
        ([expr {$x / double([$block getDbUnitsPerMicron])}], [expr {$y / double([$block getDbUnitsPerMicron])}])\
        in [$row getName]"
    }
    # everything else back to unplaced: the flow's global placement starts from scratch
    foreach inst [$block getInsts] {
      if {[lsearch -exact $wide $inst] >= 0 || [$inst isFixed]} { continue }
      $inst setPlacementStatus UNPLACED
    }
  }

  # After tapcell: a tap abutting each side of every wide cell. tapcell does not restart its pattern
  # next to a standard cell (cut_rows cuts only around blocks); it only drops the pattern's taps that
  # fall inside the wide cell. The taps at its sides bring the in-row tap gaps next to it back to at
  # most one pitch, as elsewhere in the row, so the cells there and in the neighbouring rows (which
  # lean on this row's taps in the checkerboard) stay within reach of a tie.
  proc side_taps {block wide} {
    variable master
    set tap [[ord::get_db] findMaster $master]
    set tw [$tap getWidth]
    set added 0
    foreach inst $wide {
      set bb [$inst getBBox]
      set y [$bb yMin]
      foreach {side x} [list L [expr {[$bb xMin] - $tw}] R [$bb xMax]] {
        set busy 0
        foreach other [$block getInsts] {
          set ob [$other getBBox]
          if {[$other isPlaced] && [$ob yMin] == $y && [$ob xMin] < $x + $tw && [$ob xMax] > $x} { set busy 1; break }
        }
        # occupied: by a tap of the pattern (already next to the cell) or by another wide cell
        if {$busy} { continue }
        set t [odb::dbInst_create $block $tap "TAP_WIDE_[$inst getName]_$side"]
        $t setOrient [$inst getOrient]
        $t setLocation $x $y
        $t setPlacementStatus FIRM
        incr added
      }
    }
    puts "tapcell.tcl: $added taps added next to [llength $wide] wide cells"
  }

  proc run {} {
    variable distance
    variable master
    set block [ord::get_db_block]
    set tap [[ord::get_db] findMaster $master]
    set gap [expr {[um $block [expr {2 * $distance}]] - [$tap getWidth]}]
    set wide {}
    foreach inst [$block getInsts] {
      set m [$inst getMaster]
      if {[$m isCore] && [$m getWidth] > $gap && ![$inst isFixed]} { lappend wide $inst }
    }
    if {[llength $wide]} { place_wide $block $wide }
    cut_rows
    tapcell -distance $distance -tapcell_master $master -endcap_master $master
    if {[llength $wide]} { side_taps $block $wide }
  }
}

nt_tap::run
