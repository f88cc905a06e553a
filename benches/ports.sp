* ports bench of dvcccta: port transfers at nominal bias, X and O at vcm, Z loaded as in the filter; netlisted by xschem from tb_ports.sch, emitted by bin/odeladder emit from tcl/odeladder/tb_ports.tcl; do not edit

*
* Conditions:
*   supply {vdd} from signoff's corner (3.3 V at tt); vcm = vdd/2 from an ideal source.
*   each cell: IB1 = 15 uA*ibscale into ib1, IB2 = 8*IB1 = 120 uA*ibscale into ib2, ideal
*     sources off vdd. ibscale is 1 here (nominal bias), and signoff or the tune study sets it
*     with a later .param.
*   xdut, the stage as in the filter: x held at vcm by the 0 V source VX, o fed back into z
*     (z -> VZ -> zl <- VO <- o), zl loaded as a ring node of the filter: two Y gates (y1 of
*     xl1 and xl2, cells biased like the DUT with their other signal pins at vcm) and
*     Cw = 50 fF of wiring, the least we expect until the block's extraction gives it.
*     xdut has its own supply Vddd, which carries nothing else: idd_ua.
*   xa, the current transfer X -> Z: y1 and y2 on the DUT's inputs, x and z held at vcm by VXA
*     and VZA, o at vcm. z is held so that Cz and Rz, which the Z-node model carries apart
*     (cz_ff, rz_kohm: a later step), do not mix into alpha and its pole: a run of this deck
*     on tests/cases/dvcccta_ideal.spice with Iz/Ix taken as i(VZ)/i(VX) on the loaded Z node
*     read 391 MHz for the planted 300 MHz.
*   xgm, the transconductor Z -> O: z = vcm + VZG, o held at vcm by VOG, x, y1, y2 at vcm.
*
* Runs, one operating point and four AC sweeps of 1 kHz to 10 GHz, 100 points a decade; the
* AC magnitudes are switched with alter between sweeps (all transfers are per 1 V of AC):
*   C: AC on VX (x = vcm + vac, y at vcm)  rx_ohm = -vac/Re(Ix) at 1 kHz, Ix out of x
*   A: AC on Vy1                          gx1 = Ix/vy1 (xdut); tzx = Iz/Ix (xa); k = (zl - vcm)/vy1
*   B: AC on Vy2                          gx2 = Ix/vy2 (xdut)
*   D: AC on VZG                          tzo = Io/vz (xgm), Io into o
*
* Figures (name = number, in the unit of the name):
*   idd_ua       DC current into xdut's vdd pin, uA (IB1 and IB2 come from Vdd, not Vddd)
*   rx_ohm       -vac/Re(Ix) at 1 kHz, run C
*   beta1, beta2 Re(gx1)*rx_ohm and -Re(gx2)*rx_ohm at 1 kHz, signed as in
*                Vx = beta1*vy1 - beta2*vy2: both positive for a subtracting cell
*   alpha        Re(Iz/Ix) at 1 kHz, xa, signed: positive when Iz and Ix both leave their pins
*   gm_gamma_us  Re(Io/vz) at 1 kHz, uS;  gm_rx = gm_gamma_us*1e-6*rx_ohm
*   k            Re(v(zl) - vcm)/vy1 at 1 kHz: the subtractor gain, signed
*   fp_vx_mhz    the lower of the half-power points of |gx1| and |gx2|, MHz
*   fp_xz_mhz    the half-power point of |Iz/Ix|, MHz;  fp_zo_mhz: of |Io/vz|, MHz
*   ph_vx_deg, ph_xz_deg, ph_zo_deg
*                phase at 5 MHz relative to 1 kHz, deg: ph_vx_deg is the more negative of
*                gx1 and gx2, ph_xz_deg of Iz/Ix, ph_zo_deg of Io/vz
*   fp_T_hz, ph_T_deg   the same per transfer T (gx1 gx2 tzx tzo), as meas prints them
* A half-power point is where the magnitude first falls 10*log10(2) = 3.0103 dB below its
* value at 1 kHz (so one pole reads at its own frequency), interpolated by meas. A transfer
* that never falls that far has no pole below the sweep end: its fp is printed as the sweep
* end, 10000 MHz, with a note line. That is a floor, which the locked rows (minima) may read
* as such. A transfer that is zero at 1 kHz stops the run with ngspice's error, and one
* that is neither above nor below the limit (nan) prints an error line: no figure is
* ever made up.


.param ibscale=1

**.subckt tb_ports
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vy1 y1 vcm 0 ac 0
Vy2 y2 vcm 0 ac 0
VX xd vcm 0 ac 0
VZ zd zl 0
VO zl od 0
Ib1d vdd ib1d {15u*ibscale}
Ib2d vdd ib2d {120u*ibscale}
xdut y1 y2 vcm xd zd od ib1d ib2d vddd 0 dvcccta
Cw zl 0 50f m=1
Ib1l1 vdd ib1l1 {15u*ibscale}
Ib2l1 vdd ib2l1 {120u*ibscale}
xl1 zl vcm vcm vcm vcm vcm ib1l1 ib2l1 vdd 0 dvcccta
Ib1l2 vdd ib1l2 {15u*ibscale}
Ib2l2 vdd ib2l2 {120u*ibscale}
xl2 zl vcm vcm vcm vcm vcm ib1l2 ib2l2 vdd 0 dvcccta
VXA xa vcm 0
VZA za vcm 0
Ib1a vdd ib1a {15u*ibscale}
Ib2a vdd ib2a {120u*ibscale}
xa y1 y2 vcm xa za vcm ib1a ib2a vdd 0 dvcccta
VZG zg vcm 0 ac 0
VOG vcm og 0
Ib1g vdd ib1g {15u*ibscale}
Ib2g vdd ib2g {120u*ibscale}
xgm vcm vcm vcm vcm zg og ib1g ib2g vdd 0 dvcccta
**** begin user architecture code

.control
set num_threads=1
op
set run_op = $curplot
let idd_ua = -1e6*vddd#branch

* run C: AC on x
alter @VX[acmag] = 1
ac dec 100 1k 10G
set run_c = $curplot
let rx_ohm = -1/real(vx#branch[0])

* run A: AC on y1
alter @VX[acmag] = 0
alter @Vy1[acmag] = 1
ac dec 100 1k 10G
set run_a = $curplot
let k = real(v(zl)[0])

* run B: AC on y2
alter @Vy1[acmag] = 0
alter @Vy2[acmag] = 1
ac dec 100 1k 10G
set run_b = $curplot

* run D: AC on z of xgm; the figures are worked out in this plot (same frequencies)
alter @Vy2[acmag] = 0
alter @VZG[acmag] = 1
ac dec 100 1k 10G
let gx1 = {$run_a}.vx#branch
let gx2 = {$run_b}.vx#branch
let tzx = {$run_a}.vza#branch/{$run_a}.vxa#branch
let tzo = vog#branch
let fend_hz = real(vecmax(frequency))
foreach t gx1 gx2 tzx tzo
  let m_$t = db({$t}/{$t}[0])
  let p_$t = 180/pi*ph({$t}/{$t}[0])
  let lo_$t = vecmin(m_$t)
  if lo_$t lt -3.0103
    meas ac fp_{$t}_hz when m_$t = -3.0103 fall=1
  else
    if lo_$t ge -3.0103
      let fp_{$t}_hz = fend_hz
      echo "note: $t stays within 3 dB to the sweep end; its pole is printed as the sweep end, a floor"
    else
      echo "error: the half-power point of $t is undecided"
    end
  end
  meas ac ph_{$t}_deg find p_$t at=5e6
end

let idd_ua = {$run_op}.idd_ua
let rx_ohm = {$run_c}.rx_ohm
let beta1 = real(gx1[0])*rx_ohm
let beta2 = -real(gx2[0])*rx_ohm
let alpha = real(tzx[0])
let gm_gamma_us = 1e6*real(tzo[0])
let gm_rx = gm_gamma_us*1e-6*rx_ohm
let k = {$run_a}.k
if fp_gx1_hz lt fp_gx2_hz
  let fp_vx_mhz = fp_gx1_hz/1e6
else
  let fp_vx_mhz = fp_gx2_hz/1e6
end
let fp_xz_mhz = fp_tzx_hz/1e6
let fp_zo_mhz = fp_tzo_hz/1e6
if ph_gx1_deg lt ph_gx2_deg
  let ph_vx_deg = ph_gx1_deg
else
  let ph_vx_deg = ph_gx2_deg
end
let ph_xz_deg = ph_tzx_deg
let ph_zo_deg = ph_tzo_deg
print idd_ua rx_ohm gm_gamma_us gm_rx alpha beta1 beta2 k
print fp_vx_mhz fp_xz_mhz fp_zo_mhz ph_vx_deg ph_xz_deg ph_zo_deg
.endc

**** end user architecture code
**.ends
.end
