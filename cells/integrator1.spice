* Integrator 1: network, OTA1 and estimated wire loads
.subckt integrator1 VDDA VSSA VDDD VSSD INP INN VCM VCMI VREFP VREFN IB X1P X1N PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 RUN
xnetwork VDDA VSSA VDDD VSSD INP INN VCM VCMI VREFP VREFN sp sn X1P X1N PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 RUN int1_network
xota VDDA VSSA sn sp X1P X1N IB VCM cmc PH1 PH1B PH2 PH2B ota

* wire loads
* The summing nodes are kept short beside the OTA, so they get less than the outputs.
csp sp VSSA 10f
csn sn VSSA 10f
cxp X1P VSSA 20f
cxn X1N VSSA 20f
.ends
