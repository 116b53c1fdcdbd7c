# ----------------------------------------------------------------------------
# xschemrc      xschem set-up of the SKY130 amplifier cells
# ----------------------------------------------------------------------------

# Take this folder before the kit's file is sourced, which changes [info script]
set ccia_design_dir [file dirname [file normalize [info script]]]

# kit set-up
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr "error: PDK_ROOT is not set, so the SKY130 xschemrc cannot be found"
  exit 1
}
set ccia_kit_rc $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
if {![file isfile $ccia_kit_rc]} {
  puts stderr "error: the SKY130 xschemrc $ccia_kit_rc is missing"
  exit 1
}
source $ccia_kit_rc

# own symbols as <cell>.sym
append XSCHEM_LIBRARY_PATH :$ccia_design_dir
