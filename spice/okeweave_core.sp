* Okeweave analog core

.subckt okeweave_core INP INN VREFP VCM VREFN
+ TOP0 TOP1 TOP2 TOP3 SAMPLE0 SAMPLE1 SAMPLE2 SAMPLE3 SIGN0 SIGN1 SIGN2 SIGN3 JOIN TC_RESET
+ UP0 UP1 UP2 UP3 UP4 UP5 UP6 DN0 DN1 DN2 DN3 DN4 DN5 DN6 TRIM_STEP CMP_REQ DECISION
+ T4 T3 T2 T1 T0 VDDA VSS

* gate drivers, join boost and request delay
xdriver TOP0 TOP1 TOP2 TOP3 SAMPLE0 SAMPLE1 SAMPLE2 SAMPLE3 SIGN0 SIGN1 SIGN2 SIGN3 JOIN TC_RESET
+ UP0 UP1 UP2 UP3 UP4 UP5 UP6 DN0 DN1 DN2 DN3 DN4 DN5 DN6 TRIM_STEP CMP_REQ
+ topg0 topg1 topg2 topg3 sampleg0 sampleg1 sampleg2 sampleg3 signg0 signg1 signg2 signg3
+ joinp joinn rstg upg0 upg1 upg2 upg3 upg4 upg5 upg6 dng0 dng1 dng2 dng3 dng4 dng5 dng6 trimg cmpclk
+ tcp tcn VDDA VSS switch_driver

* array, switches and input buses
xcdac INP INN tcp tcn sampleg0 sampleg1 sampleg2 sampleg3 signg0 signg1 signg2 signg3
+ topg0 topg1 topg2 topg3 joinp joinn rstg
+ upg0 upg1 upg2 upg3 upg4 upg5 upg6 dng0 dng1 dng2 dng3 dng4 dng5 dng6
+ VREFP VCM VREFN VDDA VSS cdac

* comparator: TCN on the plus input, so a decision of 1 means y > 0
xcomparator tcn tcp cmpclk DECISION trimg T4 T3 T2 T1 T0 VREFP VCM VREFN VDDA VSS comparator

* estimated wire loads on driver outputs
cwtopg0 topg0 VSS 20f
cwtopg1 topg1 VSS 20f
cwtopg2 topg2 VSS 20f
cwtopg3 topg3 VSS 20f
cwsampleg0 sampleg0 VSS 40f
cwsampleg1 sampleg1 VSS 40f
cwsampleg2 sampleg2 VSS 40f
cwsampleg3 sampleg3 VSS 40f
cwsigng0 signg0 VSS 10f
cwsigng1 signg1 VSS 10f
cwsigng2 signg2 VSS 10f
cwsigng3 signg3 VSS 10f
cwjoinp joinp VSS 10f
cwjoinn joinn VSS 10f
cwrstg rstg VSS 10f
cwupg0 upg0 VSS 10f
cwupg1 upg1 VSS 10f
cwupg2 upg2 VSS 15f
cwupg3 upg3 VSS 20f
cwupg4 upg4 VSS 20f
cwupg5 upg5 VSS 30f
cwupg6 upg6 VSS 40f
cwdng0 dng0 VSS 10f
cwdng1 dng1 VSS 10f
cwdng2 dng2 VSS 15f
cwdng3 dng3 VSS 20f
cwdng4 dng4 VSS 20f
cwdng5 dng5 VSS 30f
cwdng6 dng6 VSS 40f
cwtrimg trimg VSS 10f
cwcmpclk cmpclk VSS 10f
cwdecision DECISION VSS 10f
.ends okeweave_core
