* Estimated wire loads on the switch bank outputs

* the same estimates as the analog core's, for the block benches
cwtopg0 topg0 0 20f
cwsg0 sg0 0 40f
cwsgb0 sgb0 0 40f
cwcms0 cms0 0 40f
cwsp0 sp0 0 10f
cwspb0 spb0 0 10f
cwsn0 sn0 0 10f
cwsnb0 snb0 0 10f
cwtopg1 topg1 0 20f
cwsg1 sg1 0 40f
cwsgb1 sgb1 0 40f
cwcms1 cms1 0 40f
cwsp1 sp1 0 10f
cwspb1 spb1 0 10f
cwsn1 sn1 0 10f
cwsnb1 snb1 0 10f
cwtopg2 topg2 0 20f
cwsg2 sg2 0 40f
cwsgb2 sgb2 0 40f
cwcms2 cms2 0 40f
cwsp2 sp2 0 10f
cwspb2 spb2 0 10f
cwsn2 sn2 0 10f
cwsnb2 snb2 0 10f
cwtopg3 topg3 0 20f
cwsg3 sg3 0 40f
cwsgb3 sgb3 0 40f
cwcms3 cms3 0 40f
cwsp3 sp3 0 10f
cwspb3 spb3 0 10f
cwsn3 sn3 0 10f
cwsnb3 snb3 0 10f
cwjoinp joinp 0 10f
cwjoinn joinn 0 10f
cwrstg rstg 0 10f
cwupg0 upg0 0 10f
cwupgb0 upgb0 0 10f
cwdng0 dng0 0 10f
cwdngb0 dngb0 0 10f
cwcm0 cm0 0 10f
cwupg1 upg1 0 15f
cwupgb1 upgb1 0 15f
cwdng1 dng1 0 15f
cwdngb1 dngb1 0 15f
cwcm1 cm1 0 15f
cwupg2 upg2 0 20f
cwupgb2 upgb2 0 20f
cwdng2 dng2 0 20f
cwdngb2 dngb2 0 20f
cwcm2 cm2 0 20f
cwupg3 upg3 0 25f
cwupgb3 upgb3 0 25f
cwdng3 dng3 0 25f
cwdngb3 dngb3 0 25f
cwcm3 cm3 0 25f
cwupg4 upg4 0 30f
cwupgb4 upgb4 0 30f
cwdng4 dng4 0 30f
cwdngb4 dngb4 0 30f
cwcm4 cm4 0 30f
cwupg5 upg5 0 35f
cwupgb5 upgb5 0 35f
cwdng5 dng5 0 35f
cwdngb5 dngb5 0 35f
cwcm5 cm5 0 35f
cwupg6 upg6 0 40f
cwupgb6 upgb6 0 40f
cwdng6 dng6 0 40f
cwdngb6 dngb6 0 40f
cwcm6 cm6 0 40f
cwtrimg trimg 0 10f
cwcmpclk cmpclk 0 10f
cwdec0 DEC0 0 10f
cwdec1 DEC1 0 10f
cwdec2 DEC2 0 10f
cwdec3 DEC3 0 10f
cwdec4 DEC4 0 10f
cwdec5 DEC5 0 10f
cwdec6 DEC6 0 10f
cwdec7 DEC7 0 10f
