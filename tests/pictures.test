# layout/pictures.py: a PNG of each GDS for the primitives document

source [file join [file dirname [info script]] helpers.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root layout pictures.py]
set probe [file join $root tests cases gds_marks probe.py]
set work [file join [temporaryDirectory] pictures_[pid]]
file mkdir $work

test pictures-1.1 {a GDS is rendered to a 640 x 480 PNG of its name} -body {
    set gds [file join $work rppd.gds]
    exec python3 $probe make rppd $gds
    # Qt may warn about timers on stderr in a bare environment
    exec python3 $script $work $gds 2>@1
    set f [open [file join $work rppd.png] rb]
    binary scan [read $f 24] a8x4a4IuIu magic chunk width height
    close $f
    list [string range $magic 1 3] $chunk $width $height
} -result {PNG IHDR 640 480}
test pictures-2.1 {no GDS named fails with the usage line} -body {
    list [catch {exec python3 $script $work 2>@1} said] [lindex [split $said \n] 0]
} -result {1 {usage: python3 layout/pictures.py OUT_DIR FILE.gds ...}}
test pictures-2.2 {a missing GDS fails} -body {
    catch {exec python3 $script $work [file join $work none.gds] 2>@1}
} -result 1
test pictures-2.3 {a file that is not GDS fails} -body {
    set bad [file join $work garbled.gds]
    set f [open $bad w]; puts $f "not a stream file"; close $f
    catch {exec python3 $script $work $bad 2>@1}
} -result 1

file delete -force $work
cleanupTests
