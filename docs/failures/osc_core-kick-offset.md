# osc_core: the start kick charged the injection coupling caps

Seen: with `.ic` on outp and outn only (+-50 mV about vdd), the injection coupling caps kept
a 0.1 V differential charge after start (v(outp)-v(outn) minus v(pi)-v(ni) stayed at 0.09 to
0.10 V through the run), so a pulse shorted the tank towards 0.1 V instead of 0 V.

Cause: the operating point under `.ic` holds outp and outn apart while pi and ni follow their
DC bias; the charge then decays only through the 2 x 20 kohm bias resistors and 9.1 pF
(360 ns, longer than most transient runs).

Fix: the kick sets pi and ni with the same difference: `.ic v(outp)={vdd+0.05}
v(outn)={vdd-0.05} v(X.pi)={0.25*vdd+0.05} v(X.ni)={0.25*vdd-0.05}` (X the instance).
