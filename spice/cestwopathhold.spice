* ==============================================================================
* cestwopathhold.spice   Double-sampled two-path sample-and-hold, top cell
* ==============================================================================

.subckt cestwopathhold vdd vss vinp vinn voutp voutn clk speed ibias vcm

* clocks and bias
xclk  clk p1 p1b p1e p2 p2b p2e vdd vss                                          clockgen
xbias ibias speed vbn vbnc vbpc vbp vcmi vdd vss                                 bias

* input switches, path A on p1, path B on p2
xbap  vinp sap p1 p1b vdd vss                                                    bootstrap
xban  vinn san p1 p1b vdd vss                                                    bootstrap
xbbp  vinp sbp p2 p2b vdd vss                                                    bootstrap
xbbn  vinn sbn p2 p2b vdd vss                                                    bootstrap

* capacitors, hold loop and common-mode loop
xsam  sap san sbp sbn sump sumn voutp voutn vcmi p1 p1b p1e p2 p2b p2e vdd vss  sampler
xota  sump sumn voutp voutn vbn vbnc vbpc vcmfb vdd vss                          ota
xcmfb voutp voutn vcm vbp vcmfb p1 p1b p2 p2b vdd vss                            cmfb

.ends cestwopathhold
