* =============================================================================
* ilosa_stage2.spice  Stage 2: INT3, INT4, flash and overload comparators
* =============================================================================

.subckt ilosa_stage2 VDDA VSS IB3 IB4 VCM X2P X2N VREFP VREFN
+ P1 P1D P1DB P2 P2B P2D STB RST RSTB YPB YP YNB YN
+ TPB0 TPB1 TPB2 TPB3 TPB4 TPB5 TPB6 TP0 TP1 TP2 TP3 TP4 TP5 TP6
+ TNB0 TNB1 TNB2 TNB3 TNB4 TNB5 TNB6 TN0 TN1 TN2 TN3 TN4 TN5 TN6
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 QB0 QB1 QB2 QB3 QB4 QB5 QB6 OVER_P OVER_N

* integrators
xint3 VDDA VSS IB3 VCM X2P X2N x4p x4n VREFP VREFN P1 P1D P1DB P2 P2B P2D
+ YPB YP YNB YN
+ TPB0 TPB1 TPB2 TPB3 TPB4 TPB5 TPB6 TP0 TP1 TP2 TP3 TP4 TP5 TP6
+ TNB0 TNB1 TNB2 TNB3 TNB4 TNB5 TNB6 TN0 TN1 TN2 TN3 TN4 TN5 TN6
+ RST RSTB x3p x3n ilosa_int3
xint4 VDDA VSS IB4 VCM x3p x3n VREFP VREFN P1 P1D P1DB P2 P2B P2D
+ TPB0 TPB1 TPB2 TPB3 TPB4 TPB5 TPB6 TP0 TP1 TP2 TP3 TP4 TP5 TP6
+ TNB0 TNB1 TNB2 TNB3 TNB4 TNB5 TNB6 TN0 TN1 TN2 TN3 TN4 TN5 TN6
+ RST RSTB x4p x4n ilosa_int4

* x4 fans out to seven flash and two overload comparators and back to INT3
xcw_x4p x4p VSS cparasitic C=70f
xcw_x4n x4n VSS cparasitic C=70f

* flash thresholds, 62.5 mV a ladder step
xladder VREFP VREFN VSS n5 n6 n7 n8 n9 n10 n11 ilosa_ladder

* thresholds -375, -250, -125, 0, +125, +250, +375 mV differential
xcmp0 VDDA VSS x4p x4n n5  n11 STB Q0 QB0 ilosa_cmp2
xcmp1 VDDA VSS x4p x4n n6  n10 STB Q1 QB1 ilosa_cmp2
xcmp2 VDDA VSS x4p x4n n7  n9  STB Q2 QB2 ilosa_cmp2
xcmp3 VDDA VSS x4p x4n n8  n8  STB Q3 QB3 ilosa_cmp2
xcmp4 VDDA VSS x4p x4n n9  n7  STB Q4 QB4 ilosa_cmp2
xcmp5 VDDA VSS x4p x4n n10 n6  STB Q5 QB5 ilosa_cmp2
xcmp6 VDDA VSS x4p x4n n11 n5  STB Q6 QB6 ilosa_cmp2

* overload comparators, x4 against +1 V and -1 V (VREFP - VREFN)
* Differential, as the flash: at the strobe the flash kicks x4p and x4n up
* together by about 0.3 V, which tripped single-ended comparators of x4p
* and x4n against VREFP at |x4| near 0.4 V (design notes section 2.38).
xover_p VDDA VSS x4p x4n VREFP VREFN STB OVER_P over_pb ilosa_cmpov
xover_n VDDA VSS x4n x4p VREFP VREFN STB OVER_N over_nb ilosa_cmpov

.ends
