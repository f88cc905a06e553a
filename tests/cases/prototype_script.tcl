# Deliberate bad input for tests/prototype.test: a Tcl script, not a prototype. Evaluated as Tcl it
# would make the folder prototype_escaped; the reader must refuse line 4 and make nothing.

file mkdir prototype_escaped
set f [open prototype_escaped/marker w]
puts $f "written by a prototype file"
close $f
