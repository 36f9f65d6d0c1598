# potarc::write_cell outside Magic

source [file join [file dirname [info script]] helpers.tcl]

set scratch [makeDirectory write_cell]

test write_cell-1.1 {outside Magic a generator fails naming Magic and keeps the old cell} -setup {
    set old [makeFile "magic\ntech ihp-sg13g2\n" r.mag $scratch]
} -body {
    set said [refused_draw ring_ptap -name r -box {0 0 2 2} -dir $scratch]
    list $said [viewFile r.mag $scratch]
} -cleanup {
    removeFile r.mag $scratch
} -match glob -result {{potarc: r: Magic is not loaded, so the cell cannot be drawn; * is left as it was} {magic
tech ihp-sg13g2}}

test write_cell-1.2 {outside Magic no folder is made} -body {
    set missing [file join $scratch not_there]
    refused_draw mirror_cc -name m -type nmos -w 1.0 -l 1.0 -ratio 1:1 -dir $missing
    file exists $missing
} -result 0

test write_cell-1.3 {the check proc alone still accepts the same arguments} -body {
    dict get [potarc::check::mirror_cc {-name m -type nmos -w 1.0 -l 1.0 -ratio 1:1}] units
} -result 2

removeDirectory write_cell
cleanupTests
