.subckt forswap_array CKA1 CKA2 CKA3 CKA4 CKA5 CKA6 CKA7 CKA8 CKA9 CKA10 CKA11 CKA12 CKA13 CKA14 CKA15
+ CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15
+ HAP HAN HBP HBN VREFP VREFN EN
+ DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15
+ DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15
+ VDD VSS

* LADDER
Xladder VREFP VREFN EN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS forswap_ladder

* COMPARATORS
Xcmp1 CKA1 CKB1 HAP HAN HBP HBN T1 T15 DP1 DN1 VDD VSS forswap_cmp
Xcmp2 CKA2 CKB2 HAP HAN HBP HBN T2 T14 DP2 DN2 VDD VSS forswap_cmp
Xcmp3 CKA3 CKB3 HAP HAN HBP HBN T3 T13 DP3 DN3 VDD VSS forswap_cmp
Xcmp4 CKA4 CKB4 HAP HAN HBP HBN T4 T12 DP4 DN4 VDD VSS forswap_cmp
Xcmp5 CKA5 CKB5 HAP HAN HBP HBN T5 T11 DP5 DN5 VDD VSS forswap_cmp
Xcmp6 CKA6 CKB6 HAP HAN HBP HBN T6 T10 DP6 DN6 VDD VSS forswap_cmp
Xcmp7 CKA7 CKB7 HAP HAN HBP HBN T7 T9 DP7 DN7 VDD VSS forswap_cmp
Xcmp8 CKA8 CKB8 HAP HAN HBP HBN T8 T8 DP8 DN8 VDD VSS forswap_cmp
Xcmp9 CKA9 CKB9 HAP HAN HBP HBN T9 T7 DP9 DN9 VDD VSS forswap_cmp
Xcmp10 CKA10 CKB10 HAP HAN HBP HBN T10 T6 DP10 DN10 VDD VSS forswap_cmp
Xcmp11 CKA11 CKB11 HAP HAN HBP HBN T11 T5 DP11 DN11 VDD VSS forswap_cmp
Xcmp12 CKA12 CKB12 HAP HAN HBP HBN T12 T4 DP12 DN12 VDD VSS forswap_cmp
Xcmp13 CKA13 CKB13 HAP HAN HBP HBN T13 T3 DP13 DN13 VDD VSS forswap_cmp
Xcmp14 CKA14 CKB14 HAP HAN HBP HBN T14 T2 DP14 DN14 VDD VSS forswap_cmp
Xcmp15 CKA15 CKB15 HAP HAN HBP HBN T15 T1 DP15 DN15 VDD VSS forswap_cmp
.ends forswap_array
