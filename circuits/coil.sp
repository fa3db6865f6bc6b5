* Generated file, do not edit.
* Made by baftank/coil.py with: python3 -m baftank.coil tests/cases/coil_octagon.toml -o circuits/coil.sp
* =============================================================================
* coil.sp
* Segmented pi model of the center-tapped octagon coil
* =============================================================================
*
* L_diff               4.1738 nH at 2.44 GHz, 27 C
* Q_diff               9.7824
* Q_diff at 85 C       8.0448
* Q_diff uncapped      9.7824
* resistance factor    1.0000
* self-resonance      14.8378 GHz
* series R             6.1260 ohm, la to lb
*
* Series resistors carry the measured TC1 of the kit's aluminium top metals,
* 3800 ppm/K on TopMetal2 and 3700 ppm/K on TopMetal1 (SG13G2 Process
* Specification, section 2.13), referred to the ngspice tnom of 27 C.
* The model is valid for the differential mode only, because each inductor
* holds its segment's self inductance plus its signed mutuals to all others.
* Series resistance keeps its 2.44 GHz skin-effect value at every frequency,
* so Q far from that frequency is only approximate.

.subckt coil la lb ct sub

* -----------------------------------------------------------------------------
* Segments
* -----------------------------------------------------------------------------

* t0l0 TopMetal2 50.3 um
r01       la   m01  1.242689e-01 tc1=3.8000e-03
l01       m01  n01  7.712655e-11
cox01a    la   s01a 8.972132e-16
rsub01a   s01a sub  3.975062e+04
csub01a   s01a sub  7.146207e-16
cox01b    n01  s01b 8.972132e-16
rsub01b   s01b sub  3.975062e+04
csub01b   s01b sub  7.146207e-16

* t0l1 TopMetal2 112.3 um
r02       n01  m02  2.771814e-01 tc1=3.8000e-03
l02       m02  n02  1.779191e-10
cox02a    n01  s02a 2.001232e-15
rsub02a   s02a sub  1.782142e+04
csub02a   s02a sub  1.593960e-15
cox02b    n02  s02b 2.001232e-15
rsub02b   s02b sub  1.782142e+04
csub02b   s02b sub  1.593960e-15

* t0l2 TopMetal2 112.3 um
r03       n02  m03  2.771814e-01 tc1=3.8000e-03
l03       m03  n03  1.788811e-10
cox03a    n02  s03a 2.001232e-15
rsub03a   s03a sub  1.782142e+04
csub03a   s03a sub  1.593960e-15
cox03b    n03  s03b 2.001232e-15
rsub03b   s03b sub  1.782142e+04
csub03b   s03b sub  1.593960e-15

* t0l3 TopMetal2 112.3 um
r04       n03  m04  2.771814e-01 tc1=3.8000e-03
l04       m04  n04  1.792480e-10
cox04a    n03  s04a 2.001232e-15
rsub04a   s04a sub  1.782142e+04
csub04a   s04a sub  1.593960e-15
cox04b    n04  s04b 2.001232e-15
rsub04b   s04b sub  1.782142e+04
csub04b   s04b sub  1.593960e-15

* t0l4 TopMetal2 50.3 um
r05       n04  m05  1.242689e-01 tc1=3.8000e-03
l05       m05  n05  8.041154e-11
cox05a    n04  s05a 8.972132e-16
rsub05a   s05a sub  3.975062e+04
csub05a   s05a sub  7.146207e-16
cox05b    n05  s05b 8.972132e-16
rsub05b   s05b sub  3.975062e+04
csub05b   s05b sub  7.146207e-16

* x01t TopMetal2 16.4 um
r06       n05  m06  4.050825e-02 tc1=3.8000e-03
l06       m06  n06  2.191214e-11
cox06a    n05  s06a 2.924669e-16
rsub06a   s06a sub  1.219447e+05
csub06a   s06a sub  2.329468e-16
cox06b    n06  s06b 2.924669e-16
rsub06b   s06b sub  1.219447e+05
csub06b   s06b sub  2.329468e-16

* t1r0 TopMetal2 45.5 um
r07       n06  m07  1.124043e-01 tc1=3.8000e-03
l07       m07  n07  8.056664e-11
cox07a    n06  s07a 8.115516e-16
rsub07a   s07a sub  4.394641e+04
csub07a   s07a sub  6.463922e-16
cox07b    n07  s07b 8.115516e-16
rsub07b   s07b sub  4.394641e+04
csub07b   s07b sub  6.463922e-16

* t1r1 TopMetal2 102.6 um
r08       n07  m08  2.534522e-01 tc1=3.8000e-03
l08       m08  n08  1.812824e-10
cox08a    n07  s08a 1.829909e-15
rsub08a   s08a sub  1.948993e+04
csub08a   s08a sub  1.457503e-15
cox08b    n08  s08b 1.829909e-15
rsub08b   s08b sub  1.948993e+04
csub08b   s08b sub  1.457503e-15

* t1r2 TopMetal2 102.6 um
r09       n08  m09  2.534522e-01 tc1=3.8000e-03
l09       m09  n09  1.809262e-10
cox09a    n08  s09a 1.829909e-15
rsub09a   s09a sub  1.948993e+04
csub09a   s09a sub  1.457503e-15
cox09b    n09  s09b 1.829909e-15
rsub09b   s09b sub  1.948993e+04
csub09b   s09b sub  1.457503e-15

* t1r3 TopMetal2 102.6 um
r10       n09  m10  2.534522e-01 tc1=3.8000e-03
l10       m10  n10  1.800142e-10
cox10a    n09  s10a 1.829909e-15
rsub10a   s10a sub  1.948993e+04
csub10a   s10a sub  1.457503e-15
cox10b    n10  s10b 1.829909e-15
rsub10b   s10b sub  1.948993e+04
csub10b   s10b sub  1.457503e-15

* t1r4 TopMetal2 45.5 um
r11       n10  m11  1.124043e-01 tc1=3.8000e-03
l11       m11  n11  7.832785e-11
cox11a    n10  s11a 8.115516e-16
rsub11a   s11a sub  4.394641e+04
csub11a   s11a sub  6.463922e-16
cox11b    n11  s11b 8.115516e-16
rsub11b   s11b sub  4.394641e+04
csub11b   s11b sub  6.463922e-16

* x12b TopMetal1 16.4 um
r12       n11  m12  5.265696e-02 tc1=3.7000e-03
l12       m12  n12  2.132353e-11
cox12a    n11  s12a 3.944800e-16
rsub12a   s12a sub  1.219447e+05
csub12a   s12a sub  2.329468e-16
cox12b    n12  s12b 3.944800e-16
rsub12b   s12b sub  1.219447e+05
csub12b   s12b sub  2.329468e-16

* t2l0 TopMetal2 40.7 um
r13       n12  m13  1.005397e-01 tc1=3.8000e-03
l13       m13  n13  6.611946e-11
cox13a    n12  s13a 7.258901e-16
rsub13a   s13a sub  4.913249e+04
csub13a   s13a sub  5.781636e-16
cox13b    n13  s13b 7.258901e-16
rsub13b   s13b sub  4.913249e+04
csub13b   s13b sub  5.781636e-16

* t2l1 TopMetal2 93.0 um
r14       n13  m14  2.297230e-01 tc1=3.8000e-03
l14       m14  n14  1.527352e-10
cox14a    n13  s14a 1.658585e-15
rsub14a   s14a sub  2.150313e+04
csub14a   s14a sub  1.321046e-15
cox14b    n14  s14b 1.658585e-15
rsub14b   s14b sub  2.150313e+04
csub14b   s14b sub  1.321046e-15

* t2l2 TopMetal2 93.0 um
r15       n14  m15  2.297230e-01 tc1=3.8000e-03
l15       m15  n15  1.535842e-10
cox15a    n14  s15a 1.658585e-15
rsub15a   s15a sub  2.150313e+04
csub15a   s15a sub  1.321046e-15
cox15b    n15  s15b 1.658585e-15
rsub15b   s15b sub  2.150313e+04
csub15b   s15b sub  1.321046e-15

* t2l3 TopMetal2 93.0 um
r16       n15  m16  2.297230e-01 tc1=3.8000e-03
l16       m16  n16  1.539180e-10
cox16a    n15  s16a 1.658585e-15
rsub16a   s16a sub  2.150313e+04
csub16a   s16a sub  1.321046e-15
cox16b    n16  s16b 1.658585e-15
rsub16b   s16b sub  2.150313e+04
csub16b   s16b sub  1.321046e-15

* t2l4 TopMetal2 46.5 um
r17       n16  m17  1.148615e-01 tc1=3.8000e-03
l17       m17  ct   7.697024e-11
cox17a    n16  s17a 8.292927e-16
rsub17a   s17a sub  4.300627e+04
csub17a   s17a sub  6.605228e-16
cox17b    ct   s17b 8.292927e-16
rsub17b   s17b sub  4.300627e+04
csub17b   s17b sub  6.605228e-16

* t2r0 TopMetal2 46.5 um
r18       ct   m18  1.148615e-01 tc1=3.8000e-03
l18       m18  n18  7.697024e-11
cox18a    ct   s18a 8.292927e-16
rsub18a   s18a sub  4.300627e+04
csub18a   s18a sub  6.605228e-16
cox18b    n18  s18b 8.292927e-16
rsub18b   s18b sub  4.300627e+04
csub18b   s18b sub  6.605228e-16

* t2r1 TopMetal2 93.0 um
r19       n18  m19  2.297230e-01 tc1=3.8000e-03
l19       m19  n19  1.539226e-10
cox19a    n18  s19a 1.658585e-15
rsub19a   s19a sub  2.150313e+04
csub19a   s19a sub  1.321046e-15
cox19b    n19  s19b 1.658585e-15
rsub19b   s19b sub  2.150313e+04
csub19b   s19b sub  1.321046e-15

* t2r2 TopMetal2 93.0 um
r20       n19  m20  2.297230e-01 tc1=3.8000e-03
l20       m20  n20  1.535842e-10
cox20a    n19  s20a 1.658585e-15
rsub20a   s20a sub  2.150313e+04
csub20a   s20a sub  1.321046e-15
cox20b    n20  s20b 1.658585e-15
rsub20b   s20b sub  2.150313e+04
csub20b   s20b sub  1.321046e-15

* t2r3 TopMetal2 93.0 um
r21       n20  m21  2.297230e-01 tc1=3.8000e-03
l21       m21  n21  1.527407e-10
cox21a    n20  s21a 1.658585e-15
rsub21a   s21a sub  2.150313e+04
csub21a   s21a sub  1.321046e-15
cox21b    n21  s21b 1.658585e-15
rsub21b   s21b sub  2.150313e+04
csub21b   s21b sub  1.321046e-15

* t2r4 TopMetal2 40.7 um
r22       n21  m22  1.005397e-01 tc1=3.8000e-03
l22       m22  n22  6.611946e-11
cox22a    n21  s22a 7.258901e-16
rsub22a   s22a sub  4.913249e+04
csub22a   s22a sub  5.781636e-16
cox22b    n22  s22b 7.258901e-16
rsub22b   s22b sub  4.913249e+04
csub22b   s22b sub  5.781636e-16

* x21b TopMetal2 16.4 um
r23       n22  m23  4.050825e-02 tc1=3.8000e-03
l23       m23  n23  2.111825e-11
cox23a    n22  s23a 2.924669e-16
rsub23a   s23a sub  1.219447e+05
csub23a   s23a sub  2.329468e-16
cox23b    n23  s23b 2.924669e-16
rsub23b   s23b sub  1.219447e+05
csub23b   s23b sub  2.329468e-16

* t1l0 TopMetal2 45.5 um
r24       n23  m24  1.124043e-01 tc1=3.8000e-03
l24       m24  n24  7.832785e-11
cox24a    n23  s24a 8.115516e-16
rsub24a   s24a sub  4.394641e+04
csub24a   s24a sub  6.463922e-16
cox24b    n24  s24b 8.115516e-16
rsub24b   s24b sub  4.394641e+04
csub24b   s24b sub  6.463922e-16

* t1l1 TopMetal2 102.6 um
r25       n24  m25  2.534522e-01 tc1=3.8000e-03
l25       m25  n25  1.800093e-10
cox25a    n24  s25a 1.829909e-15
rsub25a   s25a sub  1.948993e+04
csub25a   s25a sub  1.457503e-15
cox25b    n25  s25b 1.829909e-15
rsub25b   s25b sub  1.948993e+04
csub25b   s25b sub  1.457503e-15

* t1l2 TopMetal2 102.6 um
r26       n25  m26  2.534522e-01 tc1=3.8000e-03
l26       m26  n26  1.809262e-10
cox26a    n25  s26a 1.829909e-15
rsub26a   s26a sub  1.948993e+04
csub26a   s26a sub  1.457503e-15
cox26b    n26  s26b 1.829909e-15
rsub26b   s26b sub  1.948993e+04
csub26b   s26b sub  1.457503e-15

* t1l3 TopMetal2 102.6 um
r27       n26  m27  2.534522e-01 tc1=3.8000e-03
l27       m27  n27  1.812778e-10
cox27a    n26  s27a 1.829909e-15
rsub27a   s27a sub  1.948993e+04
csub27a   s27a sub  1.457503e-15
cox27b    n27  s27b 1.829909e-15
rsub27b   s27b sub  1.948993e+04
csub27b   s27b sub  1.457503e-15

* t1l4 TopMetal2 45.5 um
r28       n27  m28  1.124043e-01 tc1=3.8000e-03
l28       m28  n28  8.056664e-11
cox28a    n27  s28a 8.115516e-16
rsub28a   s28a sub  4.394641e+04
csub28a   s28a sub  6.463922e-16
cox28b    n28  s28b 8.115516e-16
rsub28b   s28b sub  4.394641e+04
csub28b   s28b sub  6.463922e-16

* x10t TopMetal1 16.4 um
r29       n28  m29  5.265696e-02 tc1=3.7000e-03
l29       m29  n29  2.211870e-11
cox29a    n28  s29a 3.944800e-16
rsub29a   s29a sub  1.219447e+05
csub29a   s29a sub  2.329468e-16
cox29b    n29  s29b 3.944800e-16
rsub29b   s29b sub  1.219447e+05
csub29b   s29b sub  2.329468e-16

* t0r0 TopMetal2 50.3 um
r30       n29  m30  1.242689e-01 tc1=3.8000e-03
l30       m30  n30  8.041154e-11
cox30a    n29  s30a 8.972132e-16
rsub30a   s30a sub  3.975062e+04
csub30a   s30a sub  7.146207e-16
cox30b    n30  s30b 8.972132e-16
rsub30b   s30b sub  3.975062e+04
csub30b   s30b sub  7.146207e-16

* t0r1 TopMetal2 112.3 um
r31       n30  m31  2.771814e-01 tc1=3.8000e-03
l31       m31  n31  1.792522e-10
cox31a    n30  s31a 2.001232e-15
rsub31a   s31a sub  1.782142e+04
csub31a   s31a sub  1.593960e-15
cox31b    n31  s31b 2.001232e-15
rsub31b   s31b sub  1.782142e+04
csub31b   s31b sub  1.593960e-15

* t0r2 TopMetal2 112.3 um
r32       n31  m32  2.771814e-01 tc1=3.8000e-03
l32       m32  n32  1.788811e-10
cox32a    n31  s32a 2.001232e-15
rsub32a   s32a sub  1.782142e+04
csub32a   s32a sub  1.593960e-15
cox32b    n32  s32b 2.001232e-15
rsub32b   s32b sub  1.782142e+04
csub32b   s32b sub  1.593960e-15

* t0r3 TopMetal2 112.3 um
r33       n32  m33  2.771814e-01 tc1=3.8000e-03
l33       m33  n33  1.779233e-10
cox33a    n32  s33a 2.001232e-15
rsub33a   s33a sub  1.782142e+04
csub33a   s33a sub  1.593960e-15
cox33b    n33  s33b 2.001232e-15
rsub33b   s33b sub  1.782142e+04
csub33b   s33b sub  1.593960e-15

* t0r4 TopMetal2 50.3 um
r34       n33  m34  1.242689e-01 tc1=3.8000e-03
l34       m34  lb   7.712655e-11
cox34a    n33  s34a 8.972132e-16
rsub34a   s34a sub  3.975062e+04
csub34a   s34a sub  7.146207e-16
cox34b    lb   s34b 8.972132e-16
rsub34b   s34b sub  3.975062e+04
csub34b   s34b sub  7.146207e-16

* -----------------------------------------------------------------------------
* Turn and crossing coupling
* -----------------------------------------------------------------------------
cc0124a   la   n23  9.533730e-16
cc0124b   n01  n24  9.533730e-16
cc0225a   n01  n24  2.149691e-15
cc0225b   n02  n25  2.149691e-15
cc0326a   n02  n25  2.149691e-15
cc0326b   n03  n26  2.149691e-15
cc0427a   n03  n26  2.149691e-15
cc0427b   n04  n27  2.149691e-15
cc0528a   n04  n27  9.533730e-16
cc0528b   n05  n28  9.533730e-16
cx0629a   n05  n28  5.250850e-16
cx0629b   n06  n29  5.250850e-16
cc0718a   n06  ct   8.527418e-16
cc0718b   n07  n18  8.527418e-16
cc0730a   n06  n29  9.533730e-16
cc0730b   n07  n30  9.533730e-16
cc0819a   n07  n18  1.948429e-15
cc0819b   n08  n19  1.948429e-15
cc0831a   n07  n30  2.149691e-15
cc0831b   n08  n31  2.149691e-15
cc0920a   n08  n19  1.948429e-15
cc0920b   n09  n20  1.948429e-15
cc0932a   n08  n31  2.149691e-15
cc0932b   n09  n32  2.149691e-15
cc1021a   n09  n20  1.948429e-15
cc1021b   n10  n21  1.948429e-15
cc1033a   n09  n32  2.149691e-15
cc1033b   n10  n33  2.149691e-15
cc1122a   n10  n21  8.527418e-16
cc1122b   n11  n22  8.527418e-16
cc1134a   n10  n33  9.533730e-16
cc1134b   n11  lb   9.533730e-16
cx1223a   n11  n23  5.250850e-16
cx1223b   n12  n22  5.250850e-16
cc1324a   n12  n23  8.527418e-16
cc1324b   n13  n24  8.527418e-16
cc1425a   n13  n24  1.948429e-15
cc1425b   n14  n25  1.948429e-15
cc1526a   n14  n25  1.948429e-15
cc1526b   n15  n26  1.948429e-15
cc1627a   n15  n26  1.948429e-15
cc1627b   n16  n27  1.948429e-15
cc1728a   n16  n27  8.527418e-16
cc1728b   ct   n28  8.527418e-16

.ends coil
