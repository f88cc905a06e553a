# xschemrc of odeladder: the kit's xschemrc, then the project's xschem/ folder.
# Used by 'bin/odeladder emit' (xschem --rcfile xschem/xschemrc) and by a designer opening the
# schematics: cd xschem && xschem --rcfile xschemrc dvcccta.sch
# The kit is found through PDK_ROOT; if PDK_ROOT is unset, /opt/pdk (this machine's install).

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
    set env(PDK_ROOT) /opt/pdk
}
if {![info exists env(PDK)] || $env(PDK) eq {}} {
    set env(PDK) sky130A
}
# The kit's rc adds its symbol folders (sky130_fd_pr/...) and xschem's devices to the path.
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

# The project's own symbols (dvcccta.sym, ...) live beside this file.
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# Batch netlisting needs no waveform-viewer socket (the kit's rc opens TCP port 2022, which
# would clash between parallel runs).
set bespice_listen_port {}
