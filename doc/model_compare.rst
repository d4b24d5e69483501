The model bench at each corner (``signoff sim signoff/sulith.toml model --corner CORNER``), drawn
core extracted, model with the parameters of the same run:

========  ==========  =======================  =======================  =====  ======  =====  ======
corner    error %     transistors V/e-fold     model V/e-fold           LG     Cf fF   A      G0
========  ==========  =======================  =======================  =====  ======  =====  ======
tt        3.77        0.357 to 0.524           0.355 to 0.527           27.8   107.7   394    0.354
ss_cold   3.72        0.328 to 0.502           0.332 to 0.520           30.2   119.1   424    0.320
ff_hot    4.56        0.374 to 0.529           0.363 to 0.521           27.0   93.2    381    0.403
========  ==========  =======================  =======================  =====  ======  =====  ======

The largest errors sit on the brightest receptor (100 nA), where Mfb is in moderate inversion and
the fitted slope of VFB against ln I is a few percent off. G0 is the weak-inversion estimate of the
mid-band gain and leaves out the droop that adaptation adds by 5 ms.
