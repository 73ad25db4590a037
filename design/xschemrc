# Project xschemrc for the detector slice (trim_dac).
#
#   xschem --rcfile design/xschemrc design/trim_dac.sch
#
# Loads the kit's xschem setup from $PDK_ROOT/$PDK/libs.tech/xschem (PDK
# defaults to sky130A), then adds this folder so that trim_dac.sym and any
# other project cell are found. No install path is written here: set
# PDK_ROOT (the Makefile passes its own PDK_ROOT and PDK).

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
  puts stderr "design/xschemrc: PDK_ROOT is not set; export PDK_ROOT (the folder that holds sky130A)"
  exit 1
}
if {![info exists ::env(PDK)] || $::env(PDK) eq {}} {
  set ::env(PDK) sky130A
}
set project_kit_rc $::env(PDK_ROOT)/$::env(PDK)/libs.tech/xschem/xschemrc
if {![file readable $project_kit_rc]} {
  puts stderr "design/xschemrc: no kit xschemrc at $project_kit_rc"
  exit 1
}

# The kit's rc sets XSCHEM_LIBRARY_PATH (xschem devices, the kit's
# sky130_fd_pr, sky130_stdcells ...), PDK_ROOT, PDK and SKYWATER_MODELS.
source $project_kit_rc
unset project_kit_rc

# The kit's rc makes every xschem, batch runs too, open a TCP server for
# the BeSpice viewer; the project does not use it.
set bespice_listen_port {}

# The project's design folder (this file's folder) after the kit.
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# The kit's rc opens its own test bench when no file is given: open ours.
set XSCHEM_START_WINDOW [file dirname [file normalize [info script]]]/trim_dac.sch
