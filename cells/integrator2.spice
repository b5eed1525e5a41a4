* Integrator 2: network, OTA2 and estimated wire loads
.subckt integrator2 VDDA VSSA VDDD VSSD X1P X1N VCM VCMI IB X2P X2N PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB RUN
xnetwork VDDA VSSA VDDD VSSD X1P X1N VCM VCMI sp sn X2P X2N PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB RUN int2_network
xota VDDA VSSA sn sp X2P X2N IB VCM cmc PH1 PH1B PH2 PH2B ota2

* wire loads
* The summing nodes are kept short beside the OTA, so they get less than the outputs.
csp sp VSSA 10f
csn sn VSSA 10f
cxp X2P VSSA 20f
cxn X2N VSSA 20f
.ends
