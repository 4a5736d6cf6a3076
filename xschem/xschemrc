# UbTailSizer project xschem rc: the sky130A kit's rc, plus this directory (the comparator cells).
# Use: xschem --rcfile xschem/xschemrc ...   (PDK_ROOT must be set in the environment)
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr {xschemrc: PDK_ROOT is not set}
} else {
  source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
}
# the kit's rc opens a TCP listener for bespice (port 2022); batch netlisting needs none, and
# parallel runs would compete for the port
if {[info exists bespice_listen_port]} { unset bespice_listen_port }
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
