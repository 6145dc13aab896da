* Cesmix: core, LO buffer, bias, common-mode feedback, trim DAC and comparator

.subckt cesmix VDD VSS RFP RFN LOP LON IFP IFN IBIAS EN CLK CMPEN CMP T5 T4 T3 T2 T1 T0
xbias IBIAS EN ENB NB PB VDD VSS bias
xlobuf LOP LON LOBP LOBN NB VDD VSS lobuf
xcore RFP RFN LOBP LOBN IFP IFN PG CMS NB PB VDD VSS core
xcmfb CMS PG NB PB EN ENB VDD VSS cmfbamp
xdac IFP IFN T5 T4 T3 T2 T1 T0 CMPEN NB VDD VSS trimdac
xcmp IFP IFN CLK CMPEN CMP NB VDD VSS comparator

* WIRE LOAD ESTIMATES
* About 0.2 fF/um on metal 2 to 3, from the planned floorplan. The wiring inside the core is drawn
* and extracted, so only the nets between the blocks keep an estimate.
cwrfp RFP VSS 30f    $ RF pads to the core's gm gates, 150 um
cwrfn RFN VSS 30f    $ RF pads to the core's gm gates, 150 um
cwlobp LOBP VSS 40f  $ lobuf to the core's quad gates, 200 um
cwlobn LOBN VSS 40f  $ lobuf to the core's quad gates, 200 um
cwpg PG VSS 60f     $ CMFB output to the PMOS load gates, 300 um
cwcms CMS VSS 20f   $ CM sense tap to cmfbamp, 100 um
cwnb NB VSS 80f     $ bias rail to every sink, 400 um
cwpb PB VSS 40f     $ bias rail to the PMOS mirrors, 200 um
cwifpc IFP VSS 30f  $ IF outputs to the DAC and comparator, 150 um
cwifnc IFN VSS 30f  $ IF outputs to the DAC and comparator, 150 um
.ends cesmix
