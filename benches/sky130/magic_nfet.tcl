# ----------------------------------------------------------------------------
# magic_nfet.tcl      w2n32 nfet from the kit's Magic generator, to GDS
# ----------------------------------------------------------------------------

# The kit's generator draws the device cell and names it after its
# parameters; gds write takes that cell as the top cell
set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
              w 2 l 0.15 nf 32 guard 1]
load $cell
gds write magic_nfet
quit -noprompt
