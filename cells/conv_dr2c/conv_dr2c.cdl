* conv_dr2c: dual-rail-to-CMOS converter: a static CMOS set/reset latch
* written by the dual-rail pulses (a sets, ab resets) with a static output
* buffer, so q = the last valid dual-rail value, held between pulses.
* Source: the requirements (the converters, specification §1.13): a
* dual-rail-to-CMOS converter, so that a block's static logic can read results.
* Choices where the text is silent:
* - Latch inverters MP1/MN1, MP2/MN2 (0.30u pmos, weak) overwritten by write
*   nmos MW1 (gate a, pulls sb low) and MW2 (gate ab, pulls s low), 0.80u.
* - Output q from sb through inverter MPO/MNO (drives a CMOS load).
* - Constant-capacitance: a and ab each see one identical write-nmos gate.
.SUBCKT conv_dr2c a ab q VDD VSS
*.PININFO a:I ab:I q:O VDD:B VSS:B
MP1 s sb VDD VDD sg13_lv_pmos W=0.30u L=0.13u ng=1 m=1
MN1 s sb VSS VSS sg13_lv_nmos W=0.30u L=0.13u ng=1 m=1
MP2 sb s VDD VDD sg13_lv_pmos W=0.30u L=0.13u ng=1 m=1
MN2 sb s VSS VSS sg13_lv_nmos W=0.30u L=0.13u ng=1 m=1
MW1 sb a VSS VSS sg13_lv_nmos W=0.80u L=0.13u ng=1 m=1
MW2 s ab VSS VSS sg13_lv_nmos W=0.80u L=0.13u ng=1 m=1
MPO q sb VDD VDD sg13_lv_pmos W=0.90u L=0.13u ng=1 m=1
MNO q sb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
