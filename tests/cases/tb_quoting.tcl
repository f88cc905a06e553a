# A small bench whose texts hold what xschem could change: braces, quotes, $, backslashes, @
::odeladder::testbench::define quoting {
title {
* quoting bench of dvcccta: {braces}, "quotes", $dollar and back\slash in the title
}

comment {
*
* supply {vdd}, "quoted" and 'single' words, $HOME, ${curplot}, back\slash and \{escaped\}
*	a tab, 100% and [expr 1]
}

elements {
# supplies
vsource    Vdd     {vdd 0}        {vdd}
vsource    Vcm     {vcm 0}        {vdd/2}
vsource    Vin     {in vcm}       dc 0 ac 1 sin(0 {amp} 1meg)

# the cell and its load
isource    Ib1     {vdd ib1}      15u
isource    Ib2     {vdd ib2}      120u
instance   xdut    {in vcm vcm out out out ib1 ib2 vdd 0}    dvcccta
capacitor  Cl      {out 0}        {cload}
}

control {
.control
set num_threads=1
op
set run_a = $curplot
let gx = {$run_a}.vx#branch/{$run_a}.vxa#branch
alter @VX[acmag] = 1
echo "note: $t stays within 3 dB; it is a \"floor\""
echo 'single' back\slash \\two \{escaped\} ${x} $&v %d [expr 1] tcleval(1)
	a tab-indented line, and an empty line below

foreach t gx1 gx2
  let m_$t = db({$t}/{$t}[0])
end
echo "at signs: @VX[acmag] @@p @#0 @names @values"
.endc
}
}
