Residue stage
=============

The residue stage is the times-two step of the cyclic ADC, built on the
shared-bias op-amp pair (A Mixed-Signal Array Processor with Early Vision
Applications, Section III-C). It is not drawn yet. In one phase Cs and Cf
sample the input while the op-amp is in unity feedback, which stores its
offset. In the other, Cf is flipped around the op-amp and Cs is switched to
the reference picked by the comparator bit. The output spans VCM - 0.25 V to
VCM + 0.25 V.

Rules for the first design
--------------------------

* Cs switches to VCM + D VREF, with D = +1 or -1 from the comparator and
  VREF = 0.25 V, so the ideal output is 2 Vin - D VREF about VCM. There is no
  separate VCM position for Cs in the amplify phase. For example, with
  Vin = VCM - 0.2 V and D = -1 the residue is VCM - 0.15 V, with Cs at
  VCM - 0.25 V. The bench sweeps the whole input span (Design review, C4).
* Thermal noise has its own line in the error budget, at three sigma and
  85 C with the op-amp's noise included, and it is checked with a noise
  analysis because a transient carries no thermal noise (Design review, C3).
  Sampling on Cs + Cf leaves sqrt(2kT/C) at the output with C = Cs = Cf. At
  0.5 pF this is sqrt(2 x 1.380649e-23 x 300 / 0.5e-12) = 0.129 mV rms at
  300 K and 0.141 mV rms at 358 K, so 0.42 mV at three sigma and 85 C. With
  the other three lines at 0.8 mV the total is at least 1.22 mV, against the
  half LSB of 0.98 mV.
* Cs and Cf are sized from the noise line, 2 pF each as a first try. There
  kT/C alone is 0.070 mV rms at 358 K (0.21 mV at three sigma), which still
  gives 1.01 mV with the other lines as they stand, so every line of the
  budget is worked out again at that size.
