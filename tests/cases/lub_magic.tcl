# Two hv NMOS cells from the kit's generator, each with a tall substrate tie to its right.
# The generated diffusion starts at the cell's left edge, so the tie's left edge sets the
# worst LU.b distance. GDS files go to the folder in LUB_OUT.

set out $::env(LUB_OUT)

foreach {cell distance} {lub_tie15 15 lub_tie25 25} {
    load $cell
    select top cell
    edit
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_hv_nmos ${cell}_mn w 2 l 1 nf 2

    # The painted tie diffusion reaches 0.07 um past the box on every side
    box values [expr {$distance + 0.07}] -10 [expr {$distance + 0.57}] 12
    sg13g2::hvsubconn_draw

    gds write $out/$cell.gds
}

quit -noprompt
