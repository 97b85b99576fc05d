Residue stage
=============

The residue stage is the times-two step of the cyclic ADC, built on the
shared-bias op-amp pair (A Mixed-Signal Array Processor with Early Vision
Applications, Section III-C). It is not drawn yet. In one phase Cs and Cf
sample the input while the op-amp is in unity feedback, which stores its
offset. In the other, Cf is flipped around the op-amp and Cs is switched to
the reference picked by the comparator bit. The output is taken from VCM over
a span of 0.5 V.

Rules for the first design
--------------------------

* Cs switches to VCM + D VREF, with D = +1 or -1 from the comparator and
  VREF = 0.25 V, so the ideal output is 2 Vin - D VREF about VCM. There is no
  separate VCM position for Cs in the amplify phase. For example, with
  Vin = VCM - 0.2 V and D = -1 the residue is VCM - 0.15 V, and the bench
  sweeps the whole input span (second review C4).
* Thermal noise has its own line in the error budget, at three sigma and
  85 C with the op-amp's noise included, and it is checked with a noise
  analysis because a transient carries no thermal noise. With Cs = Cf =
  0.5 pF the sampled kT/C noise alone is sqrt(2kT/C) = 0.14 mV rms at 85 C,
  0.42 mV at three sigma, which does not fit the 0.98 mV half LSB beside the
  other lines (second review C3). Cs and Cf are sized from this line, 2 pF
  each as a first try, and every line of the budget is worked out again at
  that size.
