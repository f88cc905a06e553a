# Package index of odeladder: one package, sourced file by file.
package ifneeded odeladder 0.1 [list apply {{dir} {
    foreach f {sizes.tcl dvcccta.tcl spice.tcl xschem.tcl testbench.tcl tb_ports.tcl tb_stage.tcl headroom.tcl corners.tcl gmid.tcl devices.tcl prototype.tcl caps.tcl mim.tcl wave.tcl bias_tree.tcl tune.tcl wave_lp4.tcl tb_wave.tcl} {
        source [file join $dir $f]
    }
    package provide odeladder 0.1
}} $dir]
