* dacdrv: reference switch controls of both DAC arrays, gated by P2D
.subckt dacdrv T0 T1 T2 T3 T4 T5 T6 TB0 TB1 TB2 TB3 TB4 TB5 TB6 V2 V2B P2D PH0 PH1 PH2 PH3 PH4 PH5 PH6 PL0 PL1 PL2 PL3 PL4 PL5 PL6 NH0 NH1 NH2 NH3 NH4 NH5 NH6 NL0 NL1 NL2 NL3 NL4 NL5 NL6 FPH FPL FNH FNL DVDD DVSS

* PH and NH drive PMOS switches to REFP (active low); PL and NL drive NMOS switches to REFN.
* A code of one puts the positive plate on REFP and the negative plate on REFN.
* unit 0
Xau0 P2D T0 DVSS DVSS DVDD DVDD PH0 sky130_fd_sc_hd__nand2_1
Xbu0 PH0 DVSS DVSS DVDD DVDD NL0 sky130_fd_sc_hd__inv_1
Xcu0 P2D TB0 DVSS DVSS DVDD DVDD NH0 sky130_fd_sc_hd__nand2_1
Xdu0 NH0 DVSS DVSS DVDD DVDD PL0 sky130_fd_sc_hd__inv_1

* unit 1
Xau1 P2D T1 DVSS DVSS DVDD DVDD PH1 sky130_fd_sc_hd__nand2_1
Xbu1 PH1 DVSS DVSS DVDD DVDD NL1 sky130_fd_sc_hd__inv_1
Xcu1 P2D TB1 DVSS DVSS DVDD DVDD NH1 sky130_fd_sc_hd__nand2_1
Xdu1 NH1 DVSS DVSS DVDD DVDD PL1 sky130_fd_sc_hd__inv_1

* unit 2
Xau2 P2D T2 DVSS DVSS DVDD DVDD PH2 sky130_fd_sc_hd__nand2_1
Xbu2 PH2 DVSS DVSS DVDD DVDD NL2 sky130_fd_sc_hd__inv_1
Xcu2 P2D TB2 DVSS DVSS DVDD DVDD NH2 sky130_fd_sc_hd__nand2_1
Xdu2 NH2 DVSS DVSS DVDD DVDD PL2 sky130_fd_sc_hd__inv_1

* unit 3
Xau3 P2D T3 DVSS DVSS DVDD DVDD PH3 sky130_fd_sc_hd__nand2_1
Xbu3 PH3 DVSS DVSS DVDD DVDD NL3 sky130_fd_sc_hd__inv_1
Xcu3 P2D TB3 DVSS DVSS DVDD DVDD NH3 sky130_fd_sc_hd__nand2_1
Xdu3 NH3 DVSS DVSS DVDD DVDD PL3 sky130_fd_sc_hd__inv_1

* unit 4
Xau4 P2D T4 DVSS DVSS DVDD DVDD PH4 sky130_fd_sc_hd__nand2_1
Xbu4 PH4 DVSS DVSS DVDD DVDD NL4 sky130_fd_sc_hd__inv_1
Xcu4 P2D TB4 DVSS DVSS DVDD DVDD NH4 sky130_fd_sc_hd__nand2_1
Xdu4 NH4 DVSS DVSS DVDD DVDD PL4 sky130_fd_sc_hd__inv_1

* unit 5
Xau5 P2D T5 DVSS DVSS DVDD DVDD PH5 sky130_fd_sc_hd__nand2_1
Xbu5 PH5 DVSS DVSS DVDD DVDD NL5 sky130_fd_sc_hd__inv_1
Xcu5 P2D TB5 DVSS DVSS DVDD DVDD NH5 sky130_fd_sc_hd__nand2_1
Xdu5 NH5 DVSS DVSS DVDD DVDD PL5 sky130_fd_sc_hd__inv_1

* unit 6
Xau6 P2D T6 DVSS DVSS DVDD DVDD PH6 sky130_fd_sc_hd__nand2_1
Xbu6 PH6 DVSS DVSS DVDD DVDD NL6 sky130_fd_sc_hd__inv_1
Xcu6 P2D TB6 DVSS DVSS DVDD DVDD NH6 sky130_fd_sc_hd__nand2_1
Xdu6 NH6 DVSS DVSS DVDD DVDD PL6 sky130_fd_sc_hd__inv_1

* feedback pair of stage 2
Xaf P2D V2 DVSS DVSS DVDD DVDD FPH sky130_fd_sc_hd__nand2_1
Xbf FPH DVSS DVSS DVDD DVDD FNL sky130_fd_sc_hd__inv_1
Xcf P2D V2B DVSS DVSS DVDD DVDD FNH sky130_fd_sc_hd__nand2_1
Xdf FNH DVSS DVSS DVDD DVDD FPL sky130_fd_sc_hd__inv_1

.ends dacdrv
