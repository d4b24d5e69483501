The model bench in ``signoff run signoff/sulith.toml`` at each corner, drawn core extracted, model
with the parameters of the same run:

========  ==========  =======================  =======================  =====  ======  =====  ======
corner    error %     transistors V/e-fold     model V/e-fold           LG     Cf fF   A      G0
========  ==========  =======================  =======================  =====  ======  =====  ======
tt        7.55        0.330 to 0.522           0.328 to 0.521           27.8   123.4   392    0.352
ss_cold   9.22        0.299 to 0.498           0.293 to 0.498           31.3   145.9   421    0.306
ff_hot    6.55        0.301 to 0.524           0.318 to 0.535           26.6   102.3   381    0.408
========  ==========  =======================  =======================  =====  ======  =====  ======

Cf includes its extracted wiring. The largest errors sit on the falling-first step of the bright
receptors in the mixed scene, where the model adapts faster than the drawn core in the first
milliseconds. The errors were 4.7, 6.4 and 2.7% before the gate hold capacitor was added, and the
cause of the rise was not traced. One candidate is that the model holds GAD with that nfet's
capacitance at the block runs' operating point of 10 pA, while the capacitance of an nfet grows with
its gate voltage, so it is larger on the brighter receptors. G0 is the weak-inversion
estimate of the mid-band gain and leaves out the droop that adaptation adds by 5 ms.
