loop2: second-integrator OTA and CMFB loops in the integration phase

* supplies, references and bias
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VPD PDS 0 0
RPD PDS PD 50
XBIAS PD VBN VBNC VBP VBPC VBCM AVDD 0 bias
VREFP REFPS 0 1.3
RREFP REFPS REFP 50
VREFN REFNS 0 0.5
RREFN REFNS REFN 50
VVCM VCMS 0 0.9
RVCM VCMS VCM 50

* phases held in P2, reset off
VP1 P1 0 0
VP1B P1B 0 {dvdd}
VP2 P2 0 {dvdd}
VP2B P2B 0 0
VRST RST 0 0
VRSTB RSTB 0 {dvdd}

* Cs2a, 14 x 20 fF a side, bottom plates on VCM in P2
XCAP0 TOPP BAP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCAP1 TOPP BAP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCAP2 TOPP BAP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCAP3 TOPP BAP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCAP4 TOPP BAP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCAP5 TOPP BAP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCAP6 TOPP BAP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCAP7 TOPP BAP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCAP8 TOPP BAP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCAP9 TOPP BAP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCAP10 TOPP BAP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCAP11 TOPP BAP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCAP12 TOPP BAP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCAP13 TOPP BAP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XSAPN BAP 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSAPP BAP DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XZAPN BAP DVDD VCM 0 sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZAPP BAP 0 VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
CWAP BAP 0 8f
XCAN0 TOPN BAN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCAN1 TOPN BAN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCAN2 TOPN BAN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCAN3 TOPN BAN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCAN4 TOPN BAN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCAN5 TOPN BAN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCAN6 TOPN BAN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCAN7 TOPN BAN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCAN8 TOPN BAN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCAN9 TOPN BAN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCAN10 TOPN BAN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCAN11 TOPN BAN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCAN12 TOPN BAN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCAN13 TOPN BAN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XSANN BAN 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSANP BAN DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XZANN BAN DVDD VCM 0 sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZANP BAN 0 VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
CWAN BAN 0 8f
* Cd2 (7 x 20 fF a side, code 4) and Cf2 (35 fF), bottom plates on REFP or REFN
XCDP0 TOPP BDP0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XSVP0N BDP0 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVP0P BDP0 DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDP0H BDP0 0 REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDP0L BDP0 0 REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWDP0 BDP0 0 1.5f
XCDP1 TOPP BDP1 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XSVP1N BDP1 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVP1P BDP1 DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDP1H BDP1 0 REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDP1L BDP1 0 REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWDP1 BDP1 0 1.5f
XCDP2 TOPP BDP2 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XSVP2N BDP2 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVP2P BDP2 DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDP2H BDP2 0 REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDP2L BDP2 0 REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWDP2 BDP2 0 1.5f
XCDP3 TOPP BDP3 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XSVP3N BDP3 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVP3P BDP3 DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDP3H BDP3 0 REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDP3L BDP3 0 REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWDP3 BDP3 0 1.5f
XCDP4 TOPP BDP4 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XSVP4N BDP4 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVP4P BDP4 DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDP4H BDP4 DVDD REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDP4L BDP4 DVDD REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWDP4 BDP4 0 1.5f
XCDP5 TOPP BDP5 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XSVP5N BDP5 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVP5P BDP5 DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDP5H BDP5 DVDD REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDP5L BDP5 DVDD REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWDP5 BDP5 0 1.5f
XCDP6 TOPP BDP6 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XSVP6N BDP6 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVP6P BDP6 DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDP6H BDP6 DVDD REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDP6L BDP6 DVDD REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWDP6 BDP6 0 1.5f
XCFP TOPP BFP sky130_fd_pr__cap_mim_m3_1 W=4.03 L=4.03
XSWPN BFP 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWPP BFP DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSFPH BFP 0 REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSFPL BFP 0 REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWFP BFP 0 2f
XCDN0 TOPN BDN0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XSVN0N BDN0 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVN0P BDN0 DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDN0H BDN0 DVDD REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDN0L BDN0 DVDD REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWDN0 BDN0 0 1.5f
XCDN1 TOPN BDN1 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XSVN1N BDN1 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVN1P BDN1 DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDN1H BDN1 DVDD REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDN1L BDN1 DVDD REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWDN1 BDN1 0 1.5f
XCDN2 TOPN BDN2 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XSVN2N BDN2 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVN2P BDN2 DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDN2H BDN2 DVDD REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDN2L BDN2 DVDD REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWDN2 BDN2 0 1.5f
XCDN3 TOPN BDN3 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XSVN3N BDN3 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVN3P BDN3 DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDN3H BDN3 DVDD REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDN3L BDN3 DVDD REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWDN3 BDN3 0 1.5f
XCDN4 TOPN BDN4 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XSVN4N BDN4 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVN4P BDN4 DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDN4H BDN4 0 REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDN4L BDN4 0 REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWDN4 BDN4 0 1.5f
XCDN5 TOPN BDN5 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XSVN5N BDN5 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVN5P BDN5 DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDN5H BDN5 0 REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDN5L BDN5 0 REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWDN5 BDN5 0 1.5f
XCDN6 TOPN BDN6 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XSVN6N BDN6 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVN6P BDN6 DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDN6H BDN6 0 REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDN6L BDN6 0 REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWDN6 BDN6 0 1.5f
XCFN TOPN BFN sky130_fd_pr__cap_mim_m3_1 W=4.03 L=4.03
XSWNN BFN 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWNP BFN DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSFNH BFN DVDD REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSFNL BFN DVDD REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWFN BFN 0 2f
* wire estimate, top plates
CWTP TOPP 0 5f
CWTN TOPN 0 5f

* top-plate switches, P2 closed and P1 open
XT2PN TOPP P2 SUMN 0 sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XT2PP TOPP P2B SUMN AVDD sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XT2NN TOPN P2 SUMP 0 sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XT2NP TOPN P2B SUMP AVDD sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XT1PN TOPP P1 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XT1PP TOPP P1B VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XT1NN TOPN P1 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XT1NP TOPN P1B VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* integrating capacitors, 5 x 20 fF a side
XCIP1 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCIP2 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCIP3 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCIP4 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCIP5 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCIN1 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCIN2 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCIN3 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCIN4 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCIN5 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01

* DC path across each Ci for the operating point
LCIP OUTP SUMN 1G
LCIN OUTN SUMP 1G

* amplifier, both loops broken at its pins by series voltage and shunt current injection
XOTA INP INN OUTP OUTN VCMFBO VBN VBNC VBP VBPC AVDD 0 ota
VZP INP SUMP dc 0 ac 0
VZN INN SUMN dc 0 ac 0
IZP 0 INP dc 0 ac 0
IZN 0 INN dc 0 ac 0
XCMFB OUTP OUTN VCM VBCM P1 P1B P2 P2B RST RSTB VCMFBC AVDD 0 cmfb
VZC VCMFBO VCMFBC dc 0 ac 0
IZC 0 VCMFBO dc 0 ac 0

* The CMFB capacitors hold their charge in P2, which DC analysis cannot see.
* This path, open at the analysis frequencies, stands for that charge: VCMFB - VBCM = Vocm - VCM.
BCMDC CMDC 0 V = v(VBCM) + 0.5*(v(OUTP) + v(OUTN)) - v(VCM)
LCMDC CMDC VCMFBC 1G

* next stage: one comparator in precharge
XSA OUTP OUTN VCM VCM 0 Q QB AVDD 0 strongarm
* wire estimate, OTA to the comparator
CWP OUTP 0 10f
CWN OUTN 0 10f

.control
set num_threads=1
save v(OUTP) v(OUTN) v(VCM) v(INP) v(INN) v(SUMP) v(SUMN) v(VCMFBC) v(VCMFBO) i(VZP) i(VZN) i(VZC)
op
let ocm_mv = 1000 * abs(0.5 * (v(OUTP) + v(OUTN)) - v(VCM))
echo "ocm_mv = $&ocm_mv"

* differential loop
alter VZP ac = 0.5
alter VZN ac = -0.5
ac dec 40 1k 10G
let tv = -(v(SUMP) - v(SUMN)) / (v(INP) - v(INN))
let aota = (v(OUTP) - v(OUTN)) / (v(INP) - v(INN))
alter VZP ac = 0
alter VZN ac = 0
alter IZP ac = 0.5
alter IZN ac = -0.5
ac dec 40 1k 10G
let isrc = i(VZP) - i(VZN)
let ti = isrc / (1 - isrc)
* Middlebrook's combination of the two injections gives the loop gain with both loadings kept.
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let adb = db(ac1.aota)
let fc = -1
meas ac fc when tdb = 0 fall = 1
let fu = -1
meas ac fu when adb = 0 fall = 1
if fc > 0
  meas ac phc find tph at = fc
  let dm_pm_deg = 180 + phc
  let dm_fc_mhz = fc / 1e6
  echo "dm_pm_deg = $&dm_pm_deg"
  echo "dm_fc_mhz = $&dm_fc_mhz"
end
if fu > 0
  let ugf_mhz = fu / 1e6
  echo "ugf_mhz = $&ugf_mhz"
end
meas ac dm_t0_db find tdb at = 1e3
alter IZP ac = 0
alter IZN ac = 0

* common-mode loop
alter VZC ac = 1
ac dec 40 1k 10G
let tvc = -v(VCMFBC) / v(VCMFBO)
alter VZC ac = 0
alter IZC ac = 1
ac dec 40 1k 10G
let ic = i(VZC)
let tic = ic / (1 - ic)
let tc = (ac3.tvc * tic - 1) / (ac3.tvc + tic + 2)
let tcdb = db(tc)
let tcph = 180 / pi * cph(tc)
let fcc = -1
meas ac fcc when tcdb = 0 fall = 1
if fcc > 0
  meas ac phcc find tcph at = fcc
  let cm_pm_deg = 180 + phcc
  let cm_fc_mhz = fcc / 1e6
  echo "cm_pm_deg = $&cm_pm_deg"
  echo "cm_fc_mhz = $&cm_fc_mhz"
end
meas ac cm_t0_db find tcdb at = 1e3
.endc
.end
