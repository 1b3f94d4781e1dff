* Okeweave analog core

.subckt okeweave_core INP INN VREFP VCM VREFN
+ TOP0 TOP1 TOP2 TOP3 SAMPLE0 SAMPLE1 SAMPLE2 SAMPLE3 SIGN0 SIGN1 SIGN2 SIGN3 JOIN TC_RESET
+ ARM0 ARM1 ARM2 ARM3 ARM4 ARM5 ARM6 ARM7 RELEASE TRIM_STEP CMP_REQ
+ DEC0 DEC1 DEC2 DEC3 DEC4 DEC5 DEC6 DEC7
+ T4 T3 T2 T1 T0 VDDA VSS

* gate drivers, decision latches, decode, join boost and request chain
xdriver TOP0 TOP1 TOP2 TOP3 SAMPLE0 SAMPLE1 SAMPLE2 SAMPLE3 SIGN0 SIGN1 SIGN2 SIGN3 JOIN TC_RESET
+ ARM0 ARM1 ARM2 ARM3 ARM4 ARM5 ARM6 ARM7 RELEASE TRIM_STEP CMP_REQ oa ob
+ topg0 topg1 topg2 topg3
+ sg0 sg1 sg2 sg3 sgb0 sgb1 sgb2 sgb3 cms0 cms1 cms2 cms3
+ sp0 sp1 sp2 sp3 spb0 spb1 spb2 spb3 sn0 sn1 sn2 sn3 snb0 snb1 snb2 snb3
+ joinp joinn rstg
+ upg0 upg1 upg2 upg3 upg4 upg5 upg6 upgb0 upgb1 upgb2 upgb3 upgb4 upgb5 upgb6
+ dng0 dng1 dng2 dng3 dng4 dng5 dng6 dngb0 dngb1 dngb2 dngb3 dngb4 dngb5 dngb6 cm0 cm1 cm2 cm3 cm4 cm5 cm6
+ trimg cmpclk DEC0 DEC1 DEC2 DEC3 DEC4 DEC5 DEC6 DEC7 tcp tcn VDDA VSS switch_driver

* array, switches and input buses
xcdac INP INN tcp tcn
+ sg0 sg1 sg2 sg3 sgb0 sgb1 sgb2 sgb3 cms0 cms1 cms2 cms3
+ sp0 sp1 sp2 sp3 spb0 spb1 spb2 spb3 sn0 sn1 sn2 sn3 snb0 snb1 snb2 snb3
+ topg0 topg1 topg2 topg3 joinp joinn rstg
+ upg0 upg1 upg2 upg3 upg4 upg5 upg6 upgb0 upgb1 upgb2 upgb3 upgb4 upgb5 upgb6
+ dng0 dng1 dng2 dng3 dng4 dng5 dng6 dngb0 dngb1 dngb2 dngb3 dngb4 dngb5 dngb6 cm0 cm1 cm2 cm3 cm4 cm5 cm6
+ VREFP VCM VREFN VDDA VSS cdac

* comparator: TCN on the plus input, so OA means y above the threshold
xcomparator tcn tcp cmpclk oa ob trimg T4 T3 T2 T1 T0 VREFP VCM VREFN VDDA VSS comparator

* estimated wire loads on driver outputs
cwtopg0 topg0 VSS 20f
cwsg0 sg0 VSS 40f
cwsgb0 sgb0 VSS 40f
cwcms0 cms0 VSS 40f
cwsp0 sp0 VSS 10f
cwspb0 spb0 VSS 10f
cwsn0 sn0 VSS 10f
cwsnb0 snb0 VSS 10f
cwtopg1 topg1 VSS 20f
cwsg1 sg1 VSS 40f
cwsgb1 sgb1 VSS 40f
cwcms1 cms1 VSS 40f
cwsp1 sp1 VSS 10f
cwspb1 spb1 VSS 10f
cwsn1 sn1 VSS 10f
cwsnb1 snb1 VSS 10f
cwtopg2 topg2 VSS 20f
cwsg2 sg2 VSS 40f
cwsgb2 sgb2 VSS 40f
cwcms2 cms2 VSS 40f
cwsp2 sp2 VSS 10f
cwspb2 spb2 VSS 10f
cwsn2 sn2 VSS 10f
cwsnb2 snb2 VSS 10f
cwtopg3 topg3 VSS 20f
cwsg3 sg3 VSS 40f
cwsgb3 sgb3 VSS 40f
cwcms3 cms3 VSS 40f
cwsp3 sp3 VSS 10f
cwspb3 spb3 VSS 10f
cwsn3 sn3 VSS 10f
cwsnb3 snb3 VSS 10f
cwjoinp joinp VSS 10f
cwjoinn joinn VSS 10f
cwrstg rstg VSS 10f
cwupg0 upg0 VSS 10f
cwupgb0 upgb0 VSS 10f
cwdng0 dng0 VSS 10f
cwdngb0 dngb0 VSS 10f
cwcm0 cm0 VSS 10f
cwupg1 upg1 VSS 15f
cwupgb1 upgb1 VSS 15f
cwdng1 dng1 VSS 15f
cwdngb1 dngb1 VSS 15f
cwcm1 cm1 VSS 15f
cwupg2 upg2 VSS 20f
cwupgb2 upgb2 VSS 20f
cwdng2 dng2 VSS 20f
cwdngb2 dngb2 VSS 20f
cwcm2 cm2 VSS 20f
cwupg3 upg3 VSS 25f
cwupgb3 upgb3 VSS 25f
cwdng3 dng3 VSS 25f
cwdngb3 dngb3 VSS 25f
cwcm3 cm3 VSS 25f
cwupg4 upg4 VSS 30f
cwupgb4 upgb4 VSS 30f
cwdng4 dng4 VSS 30f
cwdngb4 dngb4 VSS 30f
cwcm4 cm4 VSS 30f
cwupg5 upg5 VSS 35f
cwupgb5 upgb5 VSS 35f
cwdng5 dng5 VSS 35f
cwdngb5 dngb5 VSS 35f
cwcm5 cm5 VSS 35f
cwupg6 upg6 VSS 40f
cwupgb6 upgb6 VSS 40f
cwdng6 dng6 VSS 40f
cwdngb6 dngb6 VSS 40f
cwcm6 cm6 VSS 40f
cwtrimg trimg VSS 10f
cwcmpclk cmpclk VSS 10f
cwoa oa VSS 40f
cwob ob VSS 40f
cwdec0 DEC0 VSS 10f
cwdec1 DEC1 VSS 10f
cwdec2 DEC2 VSS 10f
cwdec3 DEC3 VSS 10f
cwdec4 DEC4 VSS 10f
cwdec5 DEC5 VSS 10f
cwdec6 DEC6 VSS 10f
cwdec7 DEC7 VSS 10f
.ends okeweave_core
