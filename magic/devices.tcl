# ------------------------------------------------------------------
# devices.tcl   device cells from the sky130 generators
# ------------------------------------------------------------------

# Each line of list.txt is "NAME KIND W L NF" and gives one GDS. The
# generator is called in a fresh cell, because the gencell form needs
# the box tool and fails under -dnull.

set listing [open list.txt r]
set count 0

while {[gets $listing line] >= 0} {
    if {[string trim $line] eq ""} continue
    lassign $line name kind w l nf

    load $name -silent
    box 0 0 0 0
    set defaults [sky130::sky130_fd_pr__${kind}_defaults]
    set options  [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 \
                      full_metal 1 viasrc 100 viadrn 100 viagate 100]
    sky130::sky130_fd_pr__${kind}_draw [dict merge $defaults $options]

    save $name
    gds write $name.gds
    incr count
}
close $listing

puts "devices.tcl: $count device cells written"
quit -noprompt
