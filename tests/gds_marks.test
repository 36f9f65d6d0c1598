# layout/gds_marks.py: the resistor marks added to Magic's GDS

source [file join [file dirname [info script]] helpers.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases gds_marks]
set script [file join $root layout gds_marks.py]
set work [file join [temporaryDirectory] gds_marks_[pid]]
file mkdir $work

proc python {args} {exec python3 {*}$args 2>@1}

# A layout of one kind, marked; returns what the script said
proc marked {kind} {
    set gds [file join $::work $kind.gds]
    python [file join $::cases probe.py] make $kind $gds
    python $::script $::cases $gds
}

# Merged shapes of a layer in a cell of a marked layout: count and bbox
proc layer {kind cell spec} {
    python [file join $::cases probe.py] read [file join $::work $kind.gds] $cell $spec
}

test gds_marks-1.1 {an rppd cell is named as marked} -body {
    marked rppd
} -result {gds_marks: rppd.gds: rppd}
test gds_marks-1.2 {EXTBlock encloses both resistors by 0.18 um and closes the 0.14 um gap} -body {
    layer rppd rppd 111/0
} -result {1 (-180,-610;1680,5610)}
test gds_marks-1.3 {an rppd cell gets no nSD} -body {
    layer rppd rppd 7/0
} -result {0 -}
test gds_marks-1.4 {resistors 1.0 um apart keep two EXTBlock shapes, 0.64 um apart} -setup {
    marked apart
} -body {
    layer apart apart 111/0
} -result {2 (-180,-610;2180,5610)}
test gds_marks-1.5 {an rhigh cell gets nSD equal to its pSD} -setup {
    marked rhigh
} -body {
    list [layer rhigh rhigh 7/0] [layer rhigh rhigh 14/0]
} -result {{2 (-180,-610;1680,5610)} {2 (-180,-610;1680,5610)}}
test gds_marks-1.6 {the top cell, which holds no resistor, is left alone} -setup {
    marked rhigh
} -body {
    list [layer rhigh top 111/0] [layer rhigh top 7/0]
} -result {{0 -} {0 -}}
test gds_marks-1.7 {a cell with no resistor needs no .mag and is left alone} -body {
    marked plain
    layer plain plain 111/0
} -result {0 -}

test gds_marks-2.1 {a resistor cell without a .mag fails} -body {
    list [catch {marked nomag} said] [lindex [split $said \n] 0]
} -match glob -result {1 {gds_marks: nomag holds a resistor but has no .mag in *}}
test gds_marks-2.2 {a .mag that paints no resistor body fails} -body {
    list [catch {marked nopaint} said] [lindex [split $said \n] 0]
} -result {1 {gds_marks: nopaint.mag paints no ppolyres or xpolyres}}
test gds_marks-2.3 {a cell that mixes rppd and rhigh fails} -body {
    list [catch {marked mixed} said] [lindex [split $said \n] 0]
} -result {1 {gds_marks: mixed mixes rppd and rhigh, which one nSD cannot tell apart}}
test gds_marks-2.4 {no GDS named fails with the usage line} -body {
    list [catch {python $script $cases} said] [lindex [split $said \n] 0]
} -result {1 {usage: python3 layout/gds_marks.py MAG_DIR FILE.gds ...}}
test gds_marks-2.5 {a file that is not GDS fails} -body {
    set bad [file join $work garbled.gds]
    set f [open $bad w]; puts $f "not a stream file"; close $f
    catch {python $script $cases $bad}
} -result 1
test gds_marks-2.6 {a missing GDS fails} -body {
    catch {python $script $cases [file join $work none.gds]}
} -result 1

file delete -force $work
cleanupTests
