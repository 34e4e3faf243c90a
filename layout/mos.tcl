# Drawing procedures shared by the MOS cells. Coordinates are in um. The kit's
# PCells are read after `gds readonly true`, so their own layers are written
# back unchanged.

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# VIAS
# A via pad of 0.38 um square on both metals. Magic places the cuts.
proc via1 {x y} {
    rect m1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

# DEVICES
# Cell name of a kit PCell of the given kind and size, as layout/mos_pcell.py
# writes it.
proc mos_cell {kind width length} {
    return [string map {. p} [format %s_w%g_l%g $kind $width $length]]
}

proc read_devices {path} {
    if {![file exists $path]} {
        puts stderr "$path is missing, run layout/mos_pcell.py first"
        exit 1
    }
    gds readonly true
    gds read $path
}

# One device with its origin at the lower left of its Activ. The instance
# takes the name that the centroid report reads.
proc device {name cell x y} {
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        puts stderr "no device cell $cell"
        exit 1
    }
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# Geometry of a kit PCell device placed at x y, from its Activ corner.
proc source_x {x} {return [expr {$x + 0.15}]}
proc drain_x {x length} {return [expr {$x + $length + 0.53}]}
proc gate_left {x} {return [expr {$x + 0.34}]}
proc gate_right {x length} {return [expr {$x + $length + 0.34}]}

# A poly contact strip across the gate, above (side 1) or below (side -1)
# the Activ, with Metal1 over it. Magic spreads the cuts over the whole
# contact, and for some lengths (4 and 8 um) the end cuts would come within
# 0.01 um of the poly end (Cnt.d), so the contact stops 0.07 um short of it.
proc gate_contact {x y width length side} {
    set left [gate_left $x]
    set right [gate_right $x $length]
    if {$side > 0} {
        set edge [expr {$y + $width}]
        rect poly $left [expr {$edge + 0.18}] $right [expr {$edge + 0.66}]
        rect pc [expr {$left + 0.07}] [expr {$edge + 0.30}] [expr {$right - 0.07}] [expr {$edge + 0.66}]
        return [expr {$edge + 0.48}]
    }
    rect poly $left [expr {$y - 0.66}] $right [expr {$y - 0.18}]
    rect pc [expr {$left + 0.07}] [expr {$y - 0.66}] [expr {$right - 0.07}] [expr {$y - 0.30}]
    return [expr {$y - 0.48}]
}

# Metal1 over a source or drain strip, widened to carry vias.
proc strip {x y width} {
    rect m1 [expr {$x - 0.19}] $y [expr {$x + 0.19}] [expr {$y + $width}]
}

# TIES
# A ring of tap diffusion with contacts and Metal1, inner edge at the box.
# ntap rings need the NWell to reach past them.
proc ring {kind x1 y1 x2 y2 {width 0.50}} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]
    foreach {a b c d} [list $ox1 $oy1 $x1 $oy2  $x2 $oy1 $ox2 $oy2  $x1 $oy1 $x2 $y1  $x1 $y2 $x2 $oy2] {
        rect $diff $a $b $c $d
        rect m1 $a $b $c $d
    }
    set inset [expr {($width - 0.16) / 2.0}]
    rect $contact [expr {$ox1 + $inset}] [expr {$oy1 + $inset}] [expr {$x1 - $inset}] [expr {$oy2 - $inset}]
    rect $contact [expr {$x2 + $inset}] [expr {$oy1 + $inset}] [expr {$ox2 - $inset}] [expr {$oy2 - $inset}]
    rect $contact [expr {$x1 + 0.34}] [expr {$oy1 + $inset}] [expr {$x2 - 0.34}] [expr {$y1 - $inset}]
    rect $contact [expr {$x1 + 0.34}] [expr {$y2 + $inset}] [expr {$x2 - 0.34}] [expr {$oy2 - $inset}]
    if {$kind eq "n"} {
        rect nwell [expr {$ox1 - 0.31}] [expr {$oy1 - 0.31}] [expr {$ox2 + 0.31}] [expr {$oy2 + 0.31}]
    }
}

# PORTS
proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# Width and count of the layout units of a schematic device, from
# sizing(mos) and layout/units.tcl.
proc units_of {device} {
    global sizing layout_units
    set size [dict get $sizing(mos) $device]
    lassign $size width length count
    set split [expr {[dict exists $layout_units $device] ? [dict get $layout_units $device] : 1}]
    return [list [expr {round(1000.0 * $width / $split) / 1000.0}] $length [expr {$count * $split}]]
}
