.subckt forswap_array CKA1 CKA2 CKA3 CKA4 CKA5 CKA6 CKA7 CKA8 CKA9 CKA10 CKA11 CKA12 CKA13 CKA14 CKA15
+ CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15
+ HAP HAN HBP HBN VREFP VREFN EN
+ DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15
+ DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15
+ VDD VSS

* LADDER
Xladder VREFP VREFN EN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS forswap_ladder

* COMPARATORS
* Sizes by distance from the middle tap: comparator 8, comparators 5 to 7 and 9 to 11, and the
* outer eight. Each unit's second pair is its weak one, so comparators 1 to 7 take their inputs,
* taps and outputs swapped. VALID stays inside the array until the ready logic reads it.
Xcmp1 CKA1 CKB1 HAN HAP HBN HBP T15 T1 DN1 DP1 VALID1 VDD VSS forswap_cmp
+ wweak=32u ngweak=4 wstrong=8u ngstrong=2 lin=0.5u wtail=5u ltail=0.13u wtailw=8u wdweak=24u wdstrong=8u
Xcmp2 CKA2 CKB2 HAN HAP HBN HBP T14 T2 DN2 DP2 VALID2 VDD VSS forswap_cmp
+ wweak=32u ngweak=4 wstrong=8u ngstrong=2 lin=0.5u wtail=5u ltail=0.13u wtailw=8u wdweak=24u wdstrong=8u
Xcmp3 CKA3 CKB3 HAN HAP HBN HBP T13 T3 DN3 DP3 VALID3 VDD VSS forswap_cmp
+ wweak=32u ngweak=4 wstrong=8u ngstrong=2 lin=0.5u wtail=5u ltail=0.13u wtailw=8u wdweak=24u wdstrong=8u
Xcmp4 CKA4 CKB4 HAN HAP HBN HBP T12 T4 DN4 DP4 VALID4 VDD VSS forswap_cmp
+ wweak=32u ngweak=4 wstrong=8u ngstrong=2 lin=0.5u wtail=5u ltail=0.13u wtailw=8u wdweak=24u wdstrong=8u
Xcmp5 CKA5 CKB5 HAN HAP HBN HBP T11 T5 DN5 DP5 VALID5 VDD VSS forswap_cmp
+ wweak=16u ngweak=4 wstrong=8u ngstrong=2 lin=1u wtail=6u ltail=0.13u wtailw=8u wdweak=16u wdstrong=8u
Xcmp6 CKA6 CKB6 HAN HAP HBN HBP T10 T6 DN6 DP6 VALID6 VDD VSS forswap_cmp
+ wweak=16u ngweak=4 wstrong=8u ngstrong=2 lin=1u wtail=6u ltail=0.13u wtailw=8u wdweak=16u wdstrong=8u
Xcmp7 CKA7 CKB7 HAN HAP HBN HBP T9 T7 DN7 DP7 VALID7 VDD VSS forswap_cmp
+ wweak=16u ngweak=4 wstrong=8u ngstrong=2 lin=1u wtail=6u ltail=0.13u wtailw=8u wdweak=16u wdstrong=8u
Xcmp8 CKA8 CKB8 HAP HAN HBP HBN T8 T8 DP8 DN8 VALID8 VDD VSS forswap_cmp
+ wweak=16u ngweak=4 wstrong=16u ngstrong=4 lin=1u wtail=4u ltail=0.13u wtailw=4u wdweak=16u wdstrong=16u
Xcmp9 CKA9 CKB9 HAP HAN HBP HBN T9 T7 DP9 DN9 VALID9 VDD VSS forswap_cmp
+ wweak=16u ngweak=4 wstrong=8u ngstrong=2 lin=1u wtail=6u ltail=0.13u wtailw=8u wdweak=16u wdstrong=8u
Xcmp10 CKA10 CKB10 HAP HAN HBP HBN T10 T6 DP10 DN10 VALID10 VDD VSS forswap_cmp
+ wweak=16u ngweak=4 wstrong=8u ngstrong=2 lin=1u wtail=6u ltail=0.13u wtailw=8u wdweak=16u wdstrong=8u
Xcmp11 CKA11 CKB11 HAP HAN HBP HBN T11 T5 DP11 DN11 VALID11 VDD VSS forswap_cmp
+ wweak=16u ngweak=4 wstrong=8u ngstrong=2 lin=1u wtail=6u ltail=0.13u wtailw=8u wdweak=16u wdstrong=8u
Xcmp12 CKA12 CKB12 HAP HAN HBP HBN T12 T4 DP12 DN12 VALID12 VDD VSS forswap_cmp
+ wweak=32u ngweak=4 wstrong=8u ngstrong=2 lin=0.5u wtail=5u ltail=0.13u wtailw=8u wdweak=24u wdstrong=8u
Xcmp13 CKA13 CKB13 HAP HAN HBP HBN T13 T3 DP13 DN13 VALID13 VDD VSS forswap_cmp
+ wweak=32u ngweak=4 wstrong=8u ngstrong=2 lin=0.5u wtail=5u ltail=0.13u wtailw=8u wdweak=24u wdstrong=8u
Xcmp14 CKA14 CKB14 HAP HAN HBP HBN T14 T2 DP14 DN14 VALID14 VDD VSS forswap_cmp
+ wweak=32u ngweak=4 wstrong=8u ngstrong=2 lin=0.5u wtail=5u ltail=0.13u wtailw=8u wdweak=24u wdstrong=8u
Xcmp15 CKA15 CKB15 HAP HAN HBP HBN T15 T1 DP15 DN15 VALID15 VDD VSS forswap_cmp
+ wweak=32u ngweak=4 wstrong=8u ngstrong=2 lin=0.5u wtail=5u ltail=0.13u wtailw=8u wdweak=24u wdstrong=8u
.ends forswap_array
