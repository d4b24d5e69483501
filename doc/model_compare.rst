The model bench at each corner (``signoff sim signoff/sulith.toml model --corner CORNER``), drawn
core extracted, model with the parameters of the same run:

========  ==========  =======================  =======================  =====  ======  =====  ======
corner    error %     transistors V/e-fold     model V/e-fold           LG     Cf fF   A      G0
========  ==========  =======================  =======================  =====  ======  =====  ======
tt        4.65        0.296 to 0.522           0.288 to 0.523           27.4   112.3   394    0.360
ss_cold   6.36        0.266 to 0.498           0.257 to 0.504           30.5   127.3   424    0.316
ff_hot    2.72        0.255 to 0.529           0.249 to 0.532           26.3   97.1    381    0.413
========  ==========  =======================  =======================  =====  ======  =====  ======

Cf includes its 7.2 fF of extracted wiring. The lowest gains are those of the falling-first step,
and the largest errors sit there on the bright receptors of the mixed scene, where the model adapts
a few percent faster than the drawn core in the first milliseconds. G0 is the weak-inversion
estimate of the mid-band gain and leaves out the droop that adaptation adds by 5 ms.
