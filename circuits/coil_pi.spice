* coil_pi: centre-tapped tank coil of the Nepilo oscillator, as an ideal pi model.
*
* A model, never drawn: the only cell of the project built from ideal L, R, C and K.
*
* Topology
*   la --L1--R1-- ct --R2--L2-- lb       L1, L2 coupled by K12 (dots at la->ct and ct->lb,
*   |                            |        so a differential current sees both fluxes add)
*   Cla                         Clb       substrate capacitance of each terminal to vss
*   |                            |
*   vss                         vss
*
* Ports (in order)
*   la   inout  coil end A; the level above connects it to osc_core outp
*   lb   inout  coil end B; to osc_core outn
*   ct   in     centre tap; the level above ties it to vdd (supplies the pair's DC current)
*   vss  in     substrate reference of Cla, Clb
*
* Values and why
*   Differential inductance Ldiff = 2*Lh*(1+k) = 2.5 nH, k = 0.6 (a typical coupling of the two
*   halves of a symmetric centre-tapped spiral), Lh = 0.78125 nH.
*   Why 2.5 nH (the sensible range is about 1.5 to 3 nH): with Q 10 the differential parallel
*   resistance is Rp = Q*w*Ldiff = 503 ohm at 3.2 GHz, so the current-limited swing
*   Vdiff = (2/pi)*Itail*Rp reaches about 1 V peak with 3 to 4 mA of tail current, well inside
*   the 6 mA allowed (1.5 nH would need about 6 mA for the same swing). The tank capacitance
*   that 2.5 nH asks for, 1.68 to 2.33 pF a side over 3.47 to 2.95 GHz, is still about three
*   times the devices' and loads' own capacitance, so load estimates and the later extraction
*   move the band by little; osc_core keeps a fixed MIM that can give back capacitance after
*   extraction. 3 nH would save a little current but leave less of that reserve.
*   Substrate capacitance Cla = Clb = 25 fF (a small estimate for a coil of this size).
*   Loss: series R1 = R2 = Rh = 2.481 ohm, set so that the differential Q, with Cla and Clb,
*   is 10 at 3.2 GHz. Q rises with frequency as a coil's does below its peak Q
*   (9.2 at 2.95 GHz, 10.8 at 3.47 GHz). The model has no corner and no temperature
*   coefficient: Q is 10 at every corner, as the specification states it.
*
* Check of Q (calculation): Zs = 2*Rh + j*w*Ldiff = 4.962 + j50.27 ohm; the two 25 fF in
*   series put 12.5 fF across it: Z = 1/(1/Zs + j*w*12.5f) = 5.090 + j50.90 ohm, so
*   Q = Im(Z)/Re(Z) = 10.00 and the effective inductance is 2.532 nH at 3.2 GHz.
* Check of Q (AC deck, run with benches/ngrun.py at tt):
*     coil Q check
*     x1 la lb ct 0 coil_pi
*     vct ct 0 0
*     ip 0 la dc 0 ac 1
*     in 0 lb dc 0 ac -1
*     .control
*     ac lin 1 3.2e9 3.2e9
*     let z = v(la)-v(lb)
*     print imag(z)/real(z) real(z) imag(z)/(2*pi*3.2e9)
*     .endc
*     .end
*   printed: imag(z)/real(z) = 10.00, real(z) = 5.090 ohm, imag(z)/(2*pi*3.2e9) = 2.532e-09.
*
* Transistor count: 0 (ideal passive model).

.subckt coil_pi la lb ct vss
L1 la n1 0.78125n
R1 n1 ct 2.481
R2 ct n2 2.481
L2 n2 lb 0.78125n
K12 L1 L2 0.6
Cla la vss 25f
Clb lb vss 25f
.ends coil_pi
