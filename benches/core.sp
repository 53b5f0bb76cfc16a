osc_core drawn: the highest oscillation frequency of the extracted core (band code 0, vtune at the DAC's top)
* Bench "core" of signoff/osc_core.toml (row core_fmax). Under signoff, osc_core is the netlist
* extracted from the layout (build/layout/osc_core.gds, layout/osc_core.py); every other block
* is its schematic, included below.
* Stimulus and loads (as benches/blocks/osc_core.sp has them, the tank's real loads):
*   coil_pi across outp/outn, centre tap at vdd; the real bias_beta (circuits/bias_beta.spice,
*   from the loads' supply) with its three outputs into the blocks' ibias as in the level above
*   (ib_osc into osc_core, 41.7 uA at tt, 38.3 slow, 46.2 fast: the tail's 1.2 to 1.5 mA; ib_div into
*   div_cml2, ib_buf into cml_buf, about 100 uA each) and the level above's 7.5 fF bias routes
*   (cw_ib_*); until 2026-12-21 this deck fed each ibias an ideal 100 uA, which is a 3.6 mA
*   tail, the core's design point before its tail went to 1.5 mA; band bits b0..b4 at
*   0 V through 1 kohm (a standard cell's output): band code 0, every capacitor of the bank out;
*   vtune from the real DAC (circuits/dac_r2r8.spice, its R-2R ladder, drivers and RC filter)
*   at code 255, its top, with d0..d7 at vdd through 1 kohm; the injection switch's gate held
*   at 0 V (injection off); the real cml_buf into 100 fF differential and the real div_cml2
*   with cml2cmos and 5 fF behind it; the routes outside the drawn cell as cw_outp, cw_outn
*   35 fF each (0.15 fF/um x about 230 um a side: coil to core, core to buffer and divider),
*   the level above's estimate (circuits/top/nepilo.spice).
* Start: .ic kick of +-20 mV about vdd on outp/outn and the same difference on the injection
*   coupling nodes pi/ni (about 0.25 vdd), as osc_core's block deck (benches/blocks/osc_core.sp,
*   its start); the divider leaves
*   its balance by 50 mV. The DAC and its filter start at their operating point.
* Prints: fmax_ghz   ncyc cycles of v(outp)-v(outn) from the first rising crossing after
*                    tmeas, at the loop deck's largest time step (3 ps, trap). The start
*                    transient has settled by then: with the extracted core at slow and
*                    bias_beta's current, 3.35938 GHz measured from 5 ns, 3.35940 from 8, 10
*                    and 20 ns (hand runs of this deck, 2026-12-21).
*         core_amp_v differential peak over the same cycles
* Run by hand (schematic core): python3 benches/ngrun.py benches/core.sp --corner tt|slow|fast
.param tmeas=8n
.param ncyc=20
.param tmax=3p
.param tstop=15n

.include circuits/coil_pi.spice
.include circuits/cml_buf.spice
.include circuits/div_cml2.spice
.include circuits/cml2cmos.spice
.include circuits/dac_r2r8.spice
.include circuits/bias_beta.spice

* supplies: vosc feeds the coil's centre tap and osc_core's vdd; vsup the loads and the DAC
vosc vddo 0 {vdd}
vsup vdd 0 {vdd}
* bias: the real bias_beta from the loads' supply, as the loop has it (ib_osc into osc_core,
* ib_div into div_cml2, ib_buf into cml_buf), and its routes to the clients as in the level
* above (cw_ib_*: 50 um at 0.15 fF/um)
xbias ibias ibd ibb vdd 0 bias_beta
cw_ib_osc ibias 0 7.5f
cw_ib_div ibd 0 7.5f
cw_ib_buf ibb 0 7.5f
* band code 0: static logic lows through 1 kohm
rb0 b0 0 1k
rb1 b1 0 1k
rb2 b2 0 1k
rb3 b3 0 1k
rb4 b4 0 1k
* the DAC at code 255 (its top), each bit high through 1 kohm
rd0 d0 vdd 1k
rd1 d1 vdd 1k
rd2 d2 vdd 1k
rd3 d3 vdd 1k
rd4 d4 vdd 1k
rd5 d5 vdd 1k
rd6 d6 vdd 1k
rd7 d7 vdd 1k
xdac d0 d1 d2 d3 d4 d5 d6 d7 vtune vdd 0 dac_r2r8
* injection off
vinj inj 0 0

xcoil outp outn vddo 0 coil_pi
xosc outp outn vtune inj b0 b1 b2 b3 b4 ibias vddo 0 osc_core
* wire loads of the level above (outside the drawn cell): 0.15 fF/um x 230 um per side
cw_outp outp 0 35f
cw_outn outn 0 35f
* the real loads: output buffer into 100 fF, divider with its cml2cmos and 5 fF behind
xbuf outp outn bop bon ibb vdd 0 cml_buf
cbl bop bon 100f
xdiv outp outn dp dn ibd vdd 0 div_cml2
xc2c dp dn clk16 vdd 0 cml2cmos
cl_clk16 clk16 0 5f

* start: a 0.1 V differential kick on the tank; the divider leaves its balance by 50 mV
.ic v(outp)={vdd+0.02} v(outn)={vdd-0.02} v(xosc.pi)={0.25*vdd+0.02} v(xosc.ni)={0.25*vdd-0.02}
+ v(dp)={vdd-0.05}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam tmeas={tmeas}
.csparam ncyc={ncyc}
.csparam ncyc1={ncyc+1}
.options method=trap
.control
tran 2p $&tstop 0 $&tmax
let vd = v(outp)-v(outn)
let t1 = -1
let t2 = -1
meas tran t1 when vd=0 rise=1 td=$&tmeas
meas tran t2 when vd=0 rise=$&ncyc1 td=$&tmeas
if t1 > 0 and t2 > t1
  let fghz = ncyc/(t2-t1)/1e9
  meas tran vmax max vd from=$&t1 to=$&t2
  meas tran vmin min vd from=$&t1 to=$&t2
  let amp = (vmax-vmin)/2
  echo "fmax_ghz = $&fghz"
  echo "core_amp_v = $&amp"
end
.endc
.end
