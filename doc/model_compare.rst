The model bench at each corner (``signoff sim signoff/sulith.toml model --corner CORNER``), drawn
core extracted, model with the parameters of the same run:

========  ==========  =======================  =======================  =====  ======  =====  ======
corner    error %     transistors V/e-fold     model V/e-fold           LG     Cf fF   A      G0
========  ==========  =======================  =======================  =====  ======  =====  ======
tt        3.86        0.348 to 0.507           0.344 to 0.510           28.9   126.0   394    0.341
ss_cold   4.39        0.317 to 0.481           0.310 to 0.486           32.6   148.7   424    0.297
ff_hot    2.94        0.370 to 0.517           0.365 to 0.511           27.8   105.7   381    0.391
========  ==========  =======================  =======================  =====  ======  =====  ======

Cf includes the 8.2 fF that extraction finds between VO and VFB. Before the model took the drawn
core's wiring, the same bench read 9.0% at tt and 10.95% at ff_hot on this drawing, because the
shield adds 66 fF to VFB that the receptor's schematic does not have.

The largest errors sit on the brightest receptor (100 nA), where Mfb is in moderate inversion and
the fitted slope of VFB against ln I is a few percent off. G0 is the weak-inversion estimate of the
mid-band gain and leaves out the droop that adaptation adds by 5 ms.
