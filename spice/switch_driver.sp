* Okeweave switch bank

.subckt switch_driver TOP0 TOP1 TOP2 TOP3 SAMPLE0 SAMPLE1 SAMPLE2 SAMPLE3 SIGN0 SIGN1 SIGN2 SIGN3
+ JOIN TC_RESET ARM0 ARM1 ARM2 ARM3 ARM4 ARM5 ARM6 ARM7 RELEASE TRIM_STEP CMP_REQ OA OB
+ TOPG0 TOPG1 TOPG2 TOPG3 SG0 SG1 SG2 SG3 SGB0 SGB1 SGB2 SGB3 CMS0 CMS1 CMS2 CMS3
+ SP0 SP1 SP2 SP3 SPB0 SPB1 SPB2 SPB3 SN0 SN1 SN2 SN3 SNB0 SNB1 SNB2 SNB3 JOINP JOINN RSTG
+ UPG0 UPG1 UPG2 UPG3 UPG4 UPG5 UPG6 UPGB0 UPGB1 UPGB2 UPGB3 UPGB4 UPGB5 UPGB6
+ DNG0 DNG1 DNG2 DNG3 DNG4 DNG5 DNG6 DNGB0 DNGB1 DNGB2 DNGB3 DNGB4 DNGB5 DNGB6
+ CM0 CM1 CM2 CM3 CM4 CM5 CM6 TRIMG CMPCLK DEC0 DEC1 DEC2 DEC3 DEC4 DEC5 DEC6 DEC7
+ TCP TCN VDDA VSS

* top-plate switches and tc_reset
xtop0 TOP0 TOPG0 VDDA VSS gate_buffer
xtop1 TOP1 TOPG1 VDDA VSS gate_buffer
xtop2 TOP2 TOPG2 VDDA VSS gate_buffer
xtop3 TOP3 TOPG3 VDDA VSS gate_buffer
xreset TC_RESET RSTG VDDA VSS gate_buffer

* sample gates and subset VCM enables
xsubset0 SAMPLE0 SG0 SGB0 CMS0 VDDA VSS subset_decode
xsubset1 SAMPLE1 SG1 SGB1 CMS1 VDDA VSS subset_decode
xsubset2 SAMPLE2 SG2 SGB2 CMS2 VDDA VSS subset_decode
xsubset3 SAMPLE3 SG3 SGB3 CMS3 VDDA VSS subset_decode

* input switch paths
xsign0 SIGN0 SP0 SPB0 SN0 SNB0 VDDA VSS sign_decode
xsign1 SIGN1 SP1 SPB1 SN1 SNB1 VDDA VSS sign_decode
xsign2 SIGN2 SP2 SPB2 SN2 SNB2 VDDA VSS sign_decode
xsign3 SIGN3 SP3 SPB3 SN3 SNB3 VDDA VSS sign_decode

* boosted joins, one bootstrap a side
xjoin JOIN join_b join_d VDDA VSS join_driver
xbootp join_b join_d TCP JOINP VDDA VSS join_bootstrap
xbootn join_b join_d TCN JOINN VDDA VSS join_bootstrap

* trim step
xtrim TRIM_STEP TRIMG VDDA VSS gate_buffer

* comparator clock
xrequest CMP_REQ CMPCLK VDDA VSS request_chain

* decision latches
* Latch i steps group i - 1 and defaults to dn when arm i - 1 rises.
* Latch 0 decides the last bit and drives no group.
xrelease RELEASE release_g VDDA VSS gate_buffer
xlatch7 ARM7 ARM6 CMPCLK OA OB release_g up6 dn6 DEC7 VDDA VSS decision_latch
xlatch6 ARM6 ARM5 CMPCLK OA OB release_g up5 dn5 DEC6 VDDA VSS decision_latch
xlatch5 ARM5 ARM4 CMPCLK OA OB release_g up4 dn4 DEC5 VDDA VSS decision_latch
xlatch4 ARM4 ARM3 CMPCLK OA OB release_g up3 dn3 DEC4 VDDA VSS decision_latch
xlatch3 ARM3 ARM2 CMPCLK OA OB release_g up2 dn2 DEC3 VDDA VSS decision_latch
xlatch2 ARM2 ARM1 CMPCLK OA OB release_g up1 dn1 DEC2 VDDA VSS decision_latch
xlatch1 ARM1 ARM0 CMPCLK OA OB release_g up0 dn0 DEC1 VDDA VSS decision_latch
xlatch0 ARM0 VSS CMPCLK OA OB release_g last_up last_dn DEC0 VDDA VSS decision_latch

* DAC group decodes
* m scales every device of a decode with its group's gate load.
xgroup6 up6 dn6 UPG6 UPGB6 DNG6 DNGB6 CM6 VDDA VSS group_decode m=4
xgroup5 up5 dn5 UPG5 UPGB5 DNG5 DNGB5 CM5 VDDA VSS group_decode m=3
xgroup4 up4 dn4 UPG4 UPGB4 DNG4 DNGB4 CM4 VDDA VSS group_decode m=2
xgroup3 up3 dn3 UPG3 UPGB3 DNG3 DNGB3 CM3 VDDA VSS group_decode
xgroup2 up2 dn2 UPG2 UPGB2 DNG2 DNGB2 CM2 VDDA VSS group_decode
xgroup1 up1 dn1 UPG1 UPGB1 DNG1 DNGB1 CM1 VDDA VSS group_decode
xgroup0 up0 dn0 UPG0 UPGB0 DNG0 DNGB0 CM0 VDDA VSS group_decode
.ends switch_driver
