.subckt column VDD VSS PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 VO0 VO1 VO2 VO3 VO4 VO5 VO6 VO7 TE SEL TSTEP IREF AOUT

* ONE SUPPLY
xblocks VDD VDD VDD VDD VSS PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 VO0 VO1 VO2 VO3 VO4 VO5 VO6 VO7 TE SEL TSTEP IREF AOUT column_blocks
.ends column

* The column's blocks with a supply pin for each group, so a bench can read the split of the
* supply current on the same netlist. The column ties the four pins together.
.subckt column_blocks VDDCORE VDDREF VDDTEST VDDLOGIC VSS PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 VO0 VO1 VO2 VO3 VO4 VO5 VO6 VO7 TE SEL TSTEP IREF AOUT

* RECEPTORS AND BIAS
xcore VDDCORE VSS PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 VO0 VO1 VO2 VO3 VO4 VO5 VO6 VO7 CTB0 CTB1 CTB2 CTB3 CTB4 CTB5 CTB6 CTB7 TE VNS core

* PA REFERENCE
xref VDDREF VSS VNS slowbias

* TEST PORT
xtestbias VDDTEST VSS IREF TE PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 NBIAS testbias
xmux VDDTEST VSS EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 VO0 VO1 VO2 VO3 VO4 VO5 VO6 VO7 TSTEP CTB0 CTB1 CTB2 CTB3 CTB4 CTB5 CTB6 CTB7 MOUT mux8
xbuffer VDDTEST VSS MOUT AOUT AOUT NBIAS TE buffer

* TEST LOGIC
xlogic VDDLOGIC VSS TE SEL EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 test_ctrl

* WIRE LOADS
cwnbias NBIAS VSS 5f $ estimated, test bias to buffer
cwaout AOUT VSS 20f $ estimated, buffer output to pad
.ends column_blocks
