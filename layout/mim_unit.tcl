# ------------------------------------------------------------------------
# mim_unit.tcl     MIM unit cell and the metal4 lines of its column
# ------------------------------------------------------------------------
# Sourced by layout/bq_quad.tcl and by tools/mim_unit.tcl, which extracts
# one unit as the block draws it.

# ---------------------------------------------------------------- unit cell
# Offsets from the centre of the kit generator's cell: its top-plate
# metal4 and the via3 pad column on its bottom plate
set mim(top_x)      -0.73
set mim(bottom_x)    2.045
set mim(half_width)  2.95
set mim(half_height) 2.1

# ---------------------------------------------------------------- column lines
# A metal4 strap joins the top plates of a column and a metal4 line on the
# via3 pads joins the bottom plates of a run. Each ends this far past the
# centre of the run's end unit.
set mim(strap_half)  0.3
set mim(strap_end)   1.18
set mim(pad_half)    0.24
set mim(pad_end)     1.515

# The pitches keep every MIM layer 1.34 um from the neighbouring bottom plates
# (capm.11), since the cap sits off-centre in its plate.
set colpitch 5.8
set rowpitch 4.3
