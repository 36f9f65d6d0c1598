# Shape lists: every generator builds one in plain Tcl, then paints it

namespace eval potarc::geo {}

proc potarc::geo::new {} {
    return [dict create shapes {} labels {}]
}

proc potarc::geo::rect {drawVar layer x1 y1 x2 y2} {
    upvar 1 $drawVar draw
    set box [lmap v [list $x1 $y1 $x2 $y2] {potarc::snap $v}]
    lassign $box x1 y1 x2 y2
    if {$x2 < $x1} {lassign [list $x2 $x1] x1 x2}
    if {$y2 < $y1} {lassign [list $y2 $y1] y1 y2}
    dict lappend draw shapes [list $layer $x1 $y1 $x2 $y2]
}

proc potarc::geo::label {drawVar net layer x1 y1 x2 y2} {
    upvar 1 $drawVar draw
    set box [lmap v [list $x1 $y1 $x2 $y2] {potarc::snap $v}]
    dict lappend draw labels [list $net $layer {*}$box]
}

proc potarc::geo::bbox {draw {layers {}}} {
    set llx Inf; set lly Inf; set urx -Inf; set ury -Inf
    foreach shape [dict get $draw shapes] {
        lassign $shape layer x1 y1 x2 y2
        if {[llength $layers] && $layer ni $layers} continue
        set llx [expr {min($llx, $x1)}]
        set lly [expr {min($lly, $y1)}]
        set urx [expr {max($urx, $x2)}]
        set ury [expr {max($ury, $y2)}]
    }
    return [list $llx $lly $urx $ury]
}

# Mirror about y = 0 when flip is set, then move by dx, dy
proc potarc::geo::place {draw dx dy {flip 0}} {
    set out [new]
    foreach key {shapes labels} {
        foreach item [dict get $draw $key] {
            set head [lrange $item 0 end-4]
            lassign [lrange $item end-3 end] x1 y1 x2 y2
            if {$flip} {lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2}
            set box [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
                         [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
            dict lappend out $key [list {*}$head {*}[lmap v $box {potarc::snap $v}]]
        }
    }
    return $out
}

proc potarc::geo::merge {drawVar other} {
    upvar 1 $drawVar draw
    foreach key {shapes labels} {
        dict set draw $key [concat [dict get $draw $key] [dict get $other $key]]
    }
}

# Layers of each device flavour
proc potarc::geo::layers {kind} {
    switch -- $kind {
        nmos {return {diff hvndiff cont hvndc tap hvpsd tapc hvpsc}}
        pmos {return {diff hvpdiff cont hvpdc tap hvnsd tapc hvnsc}}
    }
    error "potarc: unknown device kind '$kind'"
}

# One diffusion strip from x0 along +x, diffusion from y0 to y0 + w.
# seq holds {c NET} for a contacted column and {g NET L} for a gate;
# gates that follow each other without a contact are in series.
# Returns the contact and gate columns as {net x1 x2}, and the end.
proc potarc::geo::strip {drawVar kind x0 y0 w seq {narrow ""}} {
    upvar 1 $drawVar draw
    set names [layers $kind]
    if {$narrow eq ""} {set narrow [narrow $w]}
    set gap [expr {$narrow ? $potarc::rule::gate_dogbone : $potarc::rule::gate_cont}]
    set ext $potarc::rule::poly_ext
    set cont $potarc::rule::cont
    set enc $potarc::rule::act_cont

    set contacts {}
    set gates {}
    set x $x0
    set previous ""
    foreach item $seq {
        lassign $item what net size
        if {$what eq "c"} {
            if {$previous eq "c"} {error "potarc: two contacts in a row in a strip"}
            set cx1 [expr {$previous eq "" ? $x + $enc : $x + $gap}]
            set cx2 [expr {$cx1 + $cont}]
            lappend contacts [list $net $cx1 $cx2]
            set x $cx2
        } else {
            if {$previous eq ""} {error "potarc: a strip must start with a contact"}
            if {$previous eq "c"} {
                set gx1 [expr {$x + $gap}]
            } else {
                set gx1 [expr {$x + $potarc::rule::series_space}]
            }
            set gx2 [expr {$gx1 + $size}]
            lappend gates [list $net $gx1 $gx2]
            rect draw poly $gx1 [expr {$y0 - $ext}] $gx2 [expr {$y0 + $w + $ext}]
            set x $gx2
        }
        set previous $what
    }
    if {$previous ne "c"} {error "potarc: a strip must end with a contact"}
    set xend [expr {$x + $enc}]

    rect draw [dict get $names diff] $x0 $y0 $xend [expr {$y0 + $w}]
    foreach column $contacts {
        lassign $column net cx1 cx2
        if {$narrow} {
            set ym [expr {$y0 + $w / 2.0}]
            set cy1 [expr {$ym - $cont / 2.0}]
            set cy2 [expr {$ym + $cont / 2.0}]
            rect draw [dict get $names diff] [expr {$cx1 - $enc}] [expr {$cy1 - $enc}] \
                [expr {$cx2 + $enc}] [expr {$cy2 + $enc}]
        } else {
            set cy1 [expr {$y0 + $enc}]
            set cy2 [expr {$y0 + $w - $enc}]
        }
        rect draw [dict get $names cont] $cx1 $cy1 $cx2 $cy2
        rect draw metal1 $cx1 [expr {$cy1 - $potarc::rule::m1_end}] \
            $cx2 [expr {$cy2 + $potarc::rule::m1_end}]
    }
    return [dict create contacts $contacts gates $gates xend $xend]
}

proc potarc::geo::narrow {w} {
    return [expr {$w < 2 * $potarc::rule::act_cont + $potarc::rule::cont - 1e-9}]
}

# A square of half-width h around a centre
proc potarc::geo::square {drawVar layer xc yc h} {
    upvar 1 $drawVar draw
    rect draw $layer [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
}

# A via1 with its metal pads, 5 nm wider than the enclosure so that a
# lone pad meets the Metal1 minimum area
proc potarc::geo::via1 {drawVar xc yc} {
    upvar 1 $drawVar draw
    set h [expr {$potarc::rule::via1 / 2.0}]
    square draw via1 $xc $yc $h
    foreach layer {metal1 metal2} {
        square draw $layer $xc $yc [expr {$h + $potarc::rule::m_enc + 0.005}]
    }
}

proc potarc::geo::via2 {drawVar xc yc} {
    upvar 1 $drawVar draw
    set h [expr {$potarc::rule::via2 / 2.0}]
    square draw via2 $xc $yc $h
    foreach layer {metal2 metal3} {
        square draw $layer $xc $yc [expr {$h + $potarc::rule::m_enc}]
    }
}

# A poly contact with its poly and metal1 pads
proc potarc::geo::polycont {drawVar xc yc} {
    upvar 1 $drawVar draw
    set h [expr {$potarc::rule::cont / 2.0}]
    square draw pc $xc $yc $h
    square draw poly $xc $yc [expr {$h + $potarc::rule::poly_cont}]
    square draw metal1 $xc $yc [expr {$h + $potarc::rule::m1_end}]
}

# A tap strip: tap diffusion with a row of contacts under metal1
proc potarc::geo::tap {drawVar kind x1 y1 x2 y2 {cy1 ""} {cy2 ""}} {
    upvar 1 $drawVar draw
    set names [layers $kind]
    set enc $potarc::rule::act_cont
    if {$cy1 eq ""} {set cy1 [expr {$y1 + $enc}]}
    if {$cy2 eq ""} {set cy2 [expr {$y2 - $enc}]}
    rect draw [dict get $names tap] $x1 $y1 $x2 $y2
    if {$cy2 > $cy1 + $potarc::rule::cont - 1e-9} {
        rect draw [dict get $names tapc] [expr {$x1 + $enc}] $cy1 [expr {$x2 - $enc}] $cy2
    }
    rect draw metal1 $x1 $y1 $x2 $y2
}

# Top of a strip's diffusion, with the dogbone of a narrow one
proc potarc::geo::overhang {w} {
    if {![narrow $w]} {return 0.0}
    return [expr {($potarc::rule::cont + 2 * $potarc::rule::act_cont - $w) / 2.0}]
}

# Paint a shape list into the edit cell and label its ports
proc potarc::geo::paint {draw} {
    foreach shape [dict get $draw shapes] {
        lassign $shape layer x1 y1 x2 y2
        magic::box ${x1}um ${y1}um ${x2}um ${y2}um
        magic::paint $layer
    }
    set ports {}
    foreach item [dict get $draw labels] {
        lassign $item net layer x1 y1 x2 y2
        if {![dict exists $ports $net]} {dict set ports $net [expr {[dict size $ports] + 1}]}
        magic::box ${x1}um ${y1}um ${x2}um ${y2}um
        magic::label $net c $layer
        magic::port make [dict get $ports $net]
    }
}
