* Integrator 1: network and OTA1
.subckt integrator1 VDDA VSSA VDDD VSSD INP INN VCM VCMI VREFP VREFN IB X1P X1N PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 RUN
xnetwork VDDA VSSA VDDD VSSD INP INN VCM VCMI VREFP VREFN sp sn X1P X1N PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 RUN int1_network
xota VDDA VSSA sn sp X1P X1N IB VCM cmc PH1 PH1B PH2 PH2B ota
.ends
