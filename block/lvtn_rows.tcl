# hapuf cells whose lvtn bands meet across a shared VGND edge
#
# Every hapuf row cell carries an lvtn band along its VGND edge, with its
# corners cut 0.22 um in. Two such cells in rows that share that edge must not
# overlap by exactly one site: the cuts then leave the two bands joined by a
# 20 nm neck, which fails lvtn.1a. No cut width avoids this for every site
# offset, so the placement does. Each such pair is moved a site apart, and
# every hapuf cell is then held FIRM, which the later legalisations of CTS and
# global routing respect.

namespace eval lvtn {
  variable families {rcsff_* sapuf_* rndbit_* rcdrv_*}
  variable passes 20
}

proc lvtn::cells {block} {
  variable families
  set cells {}
  foreach inst [$block getInsts] {
    set master [[$inst getMaster] getName]
    foreach pattern $families {
      if { [string match $pattern $master] } {
        lappend cells $inst
        break
      }
    }
  }
  return $cells
}

# y of the cell's VGND edge: the bottom unless the cell is flipped about x
proc lvtn::edge {inst} {
  set box [$inst getBBox]
  if { [$inst getOrient] in {R0 MY} } {
    return [$box yMin]
  }
  return [$box yMax]
}

# Overlap along x of two cells whose VGND edges meet from adjacent rows, or
# -1 where they do not face each other.
proc lvtn::facing_overlap {a b} {
  set box_a [$a getBBox]
  set box_b [$b getBBox]
  if { [$box_a yMin] == [$box_b yMin] || [lvtn::edge $a] != [lvtn::edge $b] } {
    return -1
  }
  return [expr { min([$box_a xMax], [$box_b xMax]) - max([$box_a xMin], [$box_b xMin]) }]
}

proc lvtn::site_width {block} {
  foreach row [$block getRows] {
    return [[$row getSite] getWidth]
  }
  error "lvtn: the block has no rows"
}

# A site span in a row is free if it lies inside the row and touches no
# other instance of that row.
proc lvtn::free {block inst x} {
  set box [$inst getBBox]
  set width [expr { [$box xMax] - [$box xMin] }]
  set inside 0
  foreach row [$block getRows] {
    set row_box [$row getBBox]
    if { [$row_box yMin] == [$box yMin] && $x >= [$row_box xMin] && $x + $width <= [$row_box xMax] } {
      set inside 1
    }
  }
  if { !$inside } {
    return 0
  }
  foreach other [$block getInsts] {
    if { $other == $inst } {
      continue
    }
    set other_box [$other getBBox]
    if { [$other_box yMin] < [$box yMax] && [$other_box yMax] > [$box yMin]
         && [$other_box xMin] < $x + $width && [$other_box xMax] > $x } {
      return 0
    }
  }
  return 1
}

# Pairs of cells whose bands meet with a one-site overlap
proc lvtn::violations {cells site} {
  set pairs {}
  foreach a $cells {
    foreach b $cells {
      if { [$a getName] < [$b getName] && [lvtn::facing_overlap $a $b] == $site } {
        lappend pairs [list $a $b]
      }
    }
  }
  return $pairs
}

proc lvtn::separate {block} {
  variable passes
  set site [lvtn::site_width $block]
  set cells [lvtn::cells $block]
  for {set pass 0} {$pass < $passes} {incr pass} {
    set pairs [lvtn::violations $cells $site]
    if { [llength $pairs] == 0 } {
      break
    }
    foreach pair $pairs {
      lassign $pair a b
      if { [lvtn::facing_overlap $a $b] != $site } {
        continue
      }
      set moved 0
      foreach inst [list $b $a] {
        lassign [$inst getLocation] x y
        foreach step [list $site -$site] {
          if { [lvtn::free $block $inst [expr { [[$inst getBBox] xMin] + $step }]] } {
            $inst setLocation [expr { $x + $step }] $y
            puts "lvtn: [$inst getName] moved [expr { $step > 0 ? "right" : "left" }] a site, clear of [[expr { $inst == $a ? $b : $a }] getName]"
            set moved 1
            break
          }
        }
        if { $moved } {
          break
        }
      }
      if { !$moved } {
        error "lvtn: [$a getName] and [$b getName] overlap by one site across their VGND edge, and neither can move a site"
      }
    }
  }
  set left [lvtn::violations $cells $site]
  if { [llength $left] > 0 } {
    error "lvtn: [llength $left] one-site overlaps remain after $passes passes"
  }
  foreach inst $cells {
    $inst setPlacementStatus FIRM
  }
  puts "lvtn: [llength $cells] hapuf cells clear of one-site overlaps, held FIRM"
}
