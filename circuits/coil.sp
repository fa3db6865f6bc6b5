* Generated file, do not edit.
* Made by baftank/coil.py with: python3 -m baftank.coil tests/cases/coil_octagon.toml -o circuits/coil.sp
* =============================================================================
* coil.sp
* Segmented pi model of the center-tapped octagon coil
* =============================================================================
*
* Figures at 27 C with ct and sub at AC ground.
*
* L_diff               4.0816 nH at 10 MHz, la to lb
* L_diff               4.1734 nH at 2.44 GHz, apparent
* Q_diff              10.0000
* Q_diff at 85 C       8.2243
* Q_diff uncapped     15.1914
* resistance factor    1.5357
* L_common             0.2323 nH at 10 MHz, ct to la and lb tied
* L_common             0.2331 nH at 4.88 GHz, apparent
* self-resonance      16.4443 GHz
* series R             3.9000 ohm, la to lb, uncapped
* series R             5.9892 ohm, la to lb, with the Q cap
* K couplings             425
* smallest eigenvalue   0.0046 nH, partial inductance matrix
*
* Series resistors carry the measured TC1 of the kit's aluminium top metals,
* 3800 ppm/K on TopMetal2 and 3700 ppm/K on TopMetal1 (SG13G2 Process
* Specification, section 2.13), referred to the ngspice tnom of 27 C.
* Each inductor holds its segment's Greenhouse self inductance, and a K element
* couples every pair of segments that are not perpendicular, so the model holds
* for the differential mode and for the common mode through ct.
* Series resistance is the 2.44 GHz value of a filament solution of the
* differential cross-section, kept at every frequency, so Q far from that
* frequency and in the common mode is only approximate.

.subckt coil la lb ct sub

* -----------------------------------------------------------------------------
* Segments
* -----------------------------------------------------------------------------

* t0l0 TopMetal2 50.3 um
r01       la   m01  1.262618e-01 tc1=3.8000e-03
l01       m01  n01  2.723884e-11
cox01a    la   s01a 8.972132e-16
rsub01a   s01a sub  3.975062e+04
csub01a   s01a sub  7.146207e-16
cox01b    n01  s01b 8.972132e-16
rsub01b   s01b sub  3.975062e+04
csub01b   s01b sub  7.146207e-16

* t0l1 TopMetal2 112.3 um
r02       n01  m02  2.816266e-01 tc1=3.8000e-03
l02       m02  n02  7.778202e-11
cox02a    n01  s02a 2.001232e-15
rsub02a   s02a sub  1.782142e+04
csub02a   s02a sub  1.593960e-15
cox02b    n02  s02b 2.001232e-15
rsub02b   s02b sub  1.782142e+04
csub02b   s02b sub  1.593960e-15

* t0l2 TopMetal2 112.3 um
r03       n02  m03  2.816266e-01 tc1=3.8000e-03
l03       m03  n03  7.778202e-11
cox03a    n02  s03a 2.001232e-15
rsub03a   s03a sub  1.782142e+04
csub03a   s03a sub  1.593960e-15
cox03b    n03  s03b 2.001232e-15
rsub03b   s03b sub  1.782142e+04
csub03b   s03b sub  1.593960e-15

* t0l3 TopMetal2 112.3 um
r04       n03  m04  2.816266e-01 tc1=3.8000e-03
l04       m04  n04  7.778202e-11
cox04a    n03  s04a 2.001232e-15
rsub04a   s04a sub  1.782142e+04
csub04a   s04a sub  1.593960e-15
cox04b    n04  s04b 2.001232e-15
rsub04b   s04b sub  1.782142e+04
csub04b   s04b sub  1.593960e-15

* t0l4 TopMetal2 50.3 um
r05       n04  m05  1.262618e-01 tc1=3.8000e-03
l05       m05  n05  2.723884e-11
cox05a    n04  s05a 8.972132e-16
rsub05a   s05a sub  3.975062e+04
csub05a   s05a sub  7.146207e-16
cox05b    n05  s05b 8.972132e-16
rsub05b   s05b sub  3.975062e+04
csub05b   s05b sub  7.146207e-16

* x01t TopMetal2 16.4 um
r06       n05  m06  3.489414e-02 tc1=3.8000e-03
l06       m06  n06  5.740556e-12
cox06a    n05  s06a 2.924669e-16
rsub06a   s06a sub  1.219447e+05
csub06a   s06a sub  2.329468e-16
cox06b    n06  s06b 2.924669e-16
rsub06b   s06b sub  1.219447e+05
csub06b   s06b sub  2.329468e-16

* t1r0 TopMetal2 45.5 um
r07       n06  m07  9.256273e-02 tc1=3.8000e-03
l07       m07  n07  2.380102e-11
cox07a    n06  s07a 8.115516e-16
rsub07a   s07a sub  4.394641e+04
csub07a   s07a sub  6.463922e-16
cox07b    n07  s07b 8.115516e-16
rsub07b   s07b sub  4.394641e+04
csub07b   s07b sub  6.463922e-16

* t1r1 TopMetal2 102.6 um
r08       n07  m08  2.087130e-01 tc1=3.8000e-03
l08       m08  n08  6.935444e-11
cox08a    n07  s08a 1.829909e-15
rsub08a   s08a sub  1.948993e+04
csub08a   s08a sub  1.457503e-15
cox08b    n08  s08b 1.829909e-15
rsub08b   s08b sub  1.948993e+04
csub08b   s08b sub  1.457503e-15

* t1r2 TopMetal2 102.6 um
r09       n08  m09  2.087130e-01 tc1=3.8000e-03
l09       m09  n09  6.935444e-11
cox09a    n08  s09a 1.829909e-15
rsub09a   s09a sub  1.948993e+04
csub09a   s09a sub  1.457503e-15
cox09b    n09  s09b 1.829909e-15
rsub09b   s09b sub  1.948993e+04
csub09b   s09b sub  1.457503e-15

* t1r3 TopMetal2 102.6 um
r10       n09  m10  2.087130e-01 tc1=3.8000e-03
l10       m10  n10  6.935444e-11
cox10a    n09  s10a 1.829909e-15
rsub10a   s10a sub  1.948993e+04
csub10a   s10a sub  1.457503e-15
cox10b    n10  s10b 1.829909e-15
rsub10b   s10b sub  1.948993e+04
csub10b   s10b sub  1.457503e-15

* t1r4 TopMetal2 45.5 um
r11       n10  m11  9.256273e-02 tc1=3.8000e-03
l11       m11  n11  2.380102e-11
cox11a    n10  s11a 8.115516e-16
rsub11a   s11a sub  4.394641e+04
csub11a   s11a sub  6.463922e-16
cox11b    n11  s11b 8.115516e-16
rsub11b   s11b sub  4.394641e+04
csub11b   s11b sub  6.463922e-16

* x12b TopMetal1 16.4 um
r12       n11  m12  5.338017e-02 tc1=3.7000e-03
l12       m12  n12  5.959371e-12
cox12a    n11  s12a 3.944800e-16
rsub12a   s12a sub  1.219447e+05
csub12a   s12a sub  2.329468e-16
cox12b    n12  s12b 3.944800e-16
rsub12b   s12b sub  1.219447e+05
csub12b   s12b sub  2.329468e-16

* t2l0 TopMetal2 40.7 um
r13       n12  m13  1.108848e-01 tc1=3.8000e-03
l13       m13  n13  2.046483e-11
cox13a    n12  s13a 7.258901e-16
rsub13a   s13a sub  4.913249e+04
csub13a   s13a sub  5.781636e-16
cox13b    n13  s13b 7.258901e-16
rsub13b   s13b sub  4.913249e+04
csub13b   s13b sub  5.781636e-16

* t2l1 TopMetal2 93.0 um
r14       n13  m14  2.533605e-01 tc1=3.8000e-03
l14       m14  n14  6.110708e-11
cox14a    n13  s14a 1.658585e-15
rsub14a   s14a sub  2.150313e+04
csub14a   s14a sub  1.321046e-15
cox14b    n14  s14b 1.658585e-15
rsub14b   s14b sub  2.150313e+04
csub14b   s14b sub  1.321046e-15

* t2l2 TopMetal2 93.0 um
r15       n14  m15  2.533605e-01 tc1=3.8000e-03
l15       m15  n15  6.110708e-11
cox15a    n14  s15a 1.658585e-15
rsub15a   s15a sub  2.150313e+04
csub15a   s15a sub  1.321046e-15
cox15b    n15  s15b 1.658585e-15
rsub15b   s15b sub  2.150313e+04
csub15b   s15b sub  1.321046e-15

* t2l3 TopMetal2 93.0 um
r16       n15  m16  2.533605e-01 tc1=3.8000e-03
l16       m16  n16  6.110708e-11
cox16a    n15  s16a 1.658585e-15
rsub16a   s16a sub  2.150313e+04
csub16a   s16a sub  1.321046e-15
cox16b    n16  s16b 1.658585e-15
rsub16b   s16b sub  2.150313e+04
csub16b   s16b sub  1.321046e-15

* t2l4 TopMetal2 46.5 um
r17       n16  m17  1.266803e-01 tc1=3.8000e-03
l17       m17  ct   2.450503e-11
cox17a    n16  s17a 8.292927e-16
rsub17a   s17a sub  4.300627e+04
csub17a   s17a sub  6.605228e-16
cox17b    ct   s17b 8.292927e-16
rsub17b   s17b sub  4.300627e+04
csub17b   s17b sub  6.605228e-16

* t2r0 TopMetal2 46.5 um
r18       ct   m18  1.266803e-01 tc1=3.8000e-03
l18       m18  n18  2.450503e-11
cox18a    ct   s18a 8.292927e-16
rsub18a   s18a sub  4.300627e+04
csub18a   s18a sub  6.605228e-16
cox18b    n18  s18b 8.292927e-16
rsub18b   s18b sub  4.300627e+04
csub18b   s18b sub  6.605228e-16

* t2r1 TopMetal2 93.0 um
r19       n18  m19  2.533605e-01 tc1=3.8000e-03
l19       m19  n19  6.110708e-11
cox19a    n18  s19a 1.658585e-15
rsub19a   s19a sub  2.150313e+04
csub19a   s19a sub  1.321046e-15
cox19b    n19  s19b 1.658585e-15
rsub19b   s19b sub  2.150313e+04
csub19b   s19b sub  1.321046e-15

* t2r2 TopMetal2 93.0 um
r20       n19  m20  2.533605e-01 tc1=3.8000e-03
l20       m20  n20  6.110708e-11
cox20a    n19  s20a 1.658585e-15
rsub20a   s20a sub  2.150313e+04
csub20a   s20a sub  1.321046e-15
cox20b    n20  s20b 1.658585e-15
rsub20b   s20b sub  2.150313e+04
csub20b   s20b sub  1.321046e-15

* t2r3 TopMetal2 93.0 um
r21       n20  m21  2.533605e-01 tc1=3.8000e-03
l21       m21  n21  6.110708e-11
cox21a    n20  s21a 1.658585e-15
rsub21a   s21a sub  2.150313e+04
csub21a   s21a sub  1.321046e-15
cox21b    n21  s21b 1.658585e-15
rsub21b   s21b sub  2.150313e+04
csub21b   s21b sub  1.321046e-15

* t2r4 TopMetal2 40.7 um
r22       n21  m22  1.108848e-01 tc1=3.8000e-03
l22       m22  n22  2.046483e-11
cox22a    n21  s22a 7.258901e-16
rsub22a   s22a sub  4.913249e+04
csub22a   s22a sub  5.781636e-16
cox22b    n22  s22b 7.258901e-16
rsub22b   s22b sub  4.913249e+04
csub22b   s22b sub  5.781636e-16

* x21b TopMetal2 16.4 um
r23       n22  m23  3.489414e-02 tc1=3.8000e-03
l23       m23  n23  5.740556e-12
cox23a    n22  s23a 2.924669e-16
rsub23a   s23a sub  1.219447e+05
csub23a   s23a sub  2.329468e-16
cox23b    n23  s23b 2.924669e-16
rsub23b   s23b sub  1.219447e+05
csub23b   s23b sub  2.329468e-16

* t1l0 TopMetal2 45.5 um
r24       n23  m24  9.256273e-02 tc1=3.8000e-03
l24       m24  n24  2.380102e-11
cox24a    n23  s24a 8.115516e-16
rsub24a   s24a sub  4.394641e+04
csub24a   s24a sub  6.463922e-16
cox24b    n24  s24b 8.115516e-16
rsub24b   s24b sub  4.394641e+04
csub24b   s24b sub  6.463922e-16

* t1l1 TopMetal2 102.6 um
r25       n24  m25  2.087130e-01 tc1=3.8000e-03
l25       m25  n25  6.935444e-11
cox25a    n24  s25a 1.829909e-15
rsub25a   s25a sub  1.948993e+04
csub25a   s25a sub  1.457503e-15
cox25b    n25  s25b 1.829909e-15
rsub25b   s25b sub  1.948993e+04
csub25b   s25b sub  1.457503e-15

* t1l2 TopMetal2 102.6 um
r26       n25  m26  2.087130e-01 tc1=3.8000e-03
l26       m26  n26  6.935444e-11
cox26a    n25  s26a 1.829909e-15
rsub26a   s26a sub  1.948993e+04
csub26a   s26a sub  1.457503e-15
cox26b    n26  s26b 1.829909e-15
rsub26b   s26b sub  1.948993e+04
csub26b   s26b sub  1.457503e-15

* t1l3 TopMetal2 102.6 um
r27       n26  m27  2.087130e-01 tc1=3.8000e-03
l27       m27  n27  6.935444e-11
cox27a    n26  s27a 1.829909e-15
rsub27a   s27a sub  1.948993e+04
csub27a   s27a sub  1.457503e-15
cox27b    n27  s27b 1.829909e-15
rsub27b   s27b sub  1.948993e+04
csub27b   s27b sub  1.457503e-15

* t1l4 TopMetal2 45.5 um
r28       n27  m28  9.256273e-02 tc1=3.8000e-03
l28       m28  n28  2.380102e-11
cox28a    n27  s28a 8.115516e-16
rsub28a   s28a sub  4.394641e+04
csub28a   s28a sub  6.463922e-16
cox28b    n28  s28b 8.115516e-16
rsub28b   s28b sub  4.394641e+04
csub28b   s28b sub  6.463922e-16

* x10t TopMetal1 16.4 um
r29       n28  m29  5.338017e-02 tc1=3.7000e-03
l29       m29  n29  5.959371e-12
cox29a    n28  s29a 3.944800e-16
rsub29a   s29a sub  1.219447e+05
csub29a   s29a sub  2.329468e-16
cox29b    n29  s29b 3.944800e-16
rsub29b   s29b sub  1.219447e+05
csub29b   s29b sub  2.329468e-16

* t0r0 TopMetal2 50.3 um
r30       n29  m30  1.262618e-01 tc1=3.8000e-03
l30       m30  n30  2.723884e-11
cox30a    n29  s30a 8.972132e-16
rsub30a   s30a sub  3.975062e+04
csub30a   s30a sub  7.146207e-16
cox30b    n30  s30b 8.972132e-16
rsub30b   s30b sub  3.975062e+04
csub30b   s30b sub  7.146207e-16

* t0r1 TopMetal2 112.3 um
r31       n30  m31  2.816266e-01 tc1=3.8000e-03
l31       m31  n31  7.778202e-11
cox31a    n30  s31a 2.001232e-15
rsub31a   s31a sub  1.782142e+04
csub31a   s31a sub  1.593960e-15
cox31b    n31  s31b 2.001232e-15
rsub31b   s31b sub  1.782142e+04
csub31b   s31b sub  1.593960e-15

* t0r2 TopMetal2 112.3 um
r32       n31  m32  2.816266e-01 tc1=3.8000e-03
l32       m32  n32  7.778202e-11
cox32a    n31  s32a 2.001232e-15
rsub32a   s32a sub  1.782142e+04
csub32a   s32a sub  1.593960e-15
cox32b    n32  s32b 2.001232e-15
rsub32b   s32b sub  1.782142e+04
csub32b   s32b sub  1.593960e-15

* t0r3 TopMetal2 112.3 um
r33       n32  m33  2.816266e-01 tc1=3.8000e-03
l33       m33  n33  7.778202e-11
cox33a    n32  s33a 2.001232e-15
rsub33a   s33a sub  1.782142e+04
csub33a   s33a sub  1.593960e-15
cox33b    n33  s33b 2.001232e-15
rsub33b   s33b sub  1.782142e+04
csub33b   s33b sub  1.593960e-15

* t0r4 TopMetal2 50.3 um
r34       n33  m34  1.262618e-01 tc1=3.8000e-03
l34       m34  lb   2.723884e-11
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

* -----------------------------------------------------------------------------
* Mutual inductance
* -----------------------------------------------------------------------------
k0102     l01  l02   1.631271e-01
k0104     l01  l04  -3.598101e-02
k0105     l01  l05  -3.421593e-02
k0106     l01  l06  -1.746066e-02
k0107     l01  l07  -3.373226e-02
k0108     l01  l08  -3.307622e-02
k0110     l01  l10   6.952156e-02
k0111     l01  l11   1.679487e-01
k0112     l01  l12   1.403675e-01
k0113     l01  l13   3.103859e-01
k0114     l01  l14   1.280179e-01
k0116     l01  l16  -3.672661e-02
k0117     l01  l17  -3.643719e-02
k0118     l01  l18  -3.563114e-02
k0119     l01  l19  -3.342003e-02
k0121     l01  l21   6.923636e-02
k0122     l01  l22   1.522628e-01
k0123     l01  l23   1.488930e-01
k0124     l01  l24   5.178123e-01
k0125     l01  l25   1.449522e-01
k0127     l01  l27  -3.638282e-02
k0128     l01  l28  -3.458913e-02
k0129     l01  l29  -1.713893e-02
k0130     l01  l30  -3.337387e-02
k0131     l01  l31  -3.269983e-02
k0133     l01  l33   6.895757e-02
k0134     l01  l34   1.733807e-01
k0203     l02  l03   1.497062e-01
k0205     l02  l05  -3.598101e-02
k0206     l02  l06  -3.538535e-02
k0207     l02  l07  -3.303869e-02
k0208     l02  l08  -5.965545e-02
k0209     l02  l09  -4.586672e-02
k0211     l02  l11   6.910068e-02
k0212     l02  l12   9.211313e-02
k0213     l02  l13   1.296870e-01
k0214     l02  l14   4.122724e-01
k0215     l02  l15   1.290776e-01
k0217     l02  l17  -3.814594e-02
k0218     l02  l18  -3.500838e-02
k0219     l02  l19  -6.029512e-02
k0220     l02  l20  -4.632568e-02
k0222     l02  l22   6.841018e-02
k0224     l02  l24   1.459508e-01
k0225     l02  l25   6.046928e-01
k0226     l02  l26   1.394184e-01
k0228     l02  l28  -3.637861e-02
k0230     l02  l30  -3.269983e-02
k0231     l02  l31  -5.896913e-02
k0232     l02  l32  -4.534881e-02
k0234     l02  l34   6.895757e-02
k0304     l03  l04   1.497062e-01
k0306     l03  l06  -3.303319e-02
k0308     l03  l08  -4.586672e-02
k0309     l03  l09  -5.965545e-02
k0310     l03  l10  -4.586672e-02
k0312     l03  l12   3.380530e-02
k0314     l03  l14   1.290776e-01
k0315     l03  l15   4.122724e-01
k0316     l03  l16   1.290776e-01
k0319     l03  l19  -4.632568e-02
k0320     l03  l20  -6.029512e-02
k0321     l03  l21  -4.632568e-02
k0323     l03  l23  -3.440863e-02
k0325     l03  l25   1.394184e-01
k0326     l03  l26   6.046928e-01
k0327     l03  l27   1.394184e-01
k0329     l03  l29   3.245229e-02
k0331     l03  l31  -4.534881e-02
k0332     l03  l32  -5.896913e-02
k0333     l03  l33  -4.534881e-02
k0405     l04  l05   1.631271e-01
k0407     l04  l07   6.910068e-02
k0409     l04  l09  -4.586672e-02
k0410     l04  l10  -5.965545e-02
k0411     l04  l11  -3.303869e-02
k0413     l04  l13  -3.671071e-02
k0415     l04  l15   1.290776e-01
k0416     l04  l16   4.122724e-01
k0417     l04  l17   1.302866e-01
k0418     l04  l18   7.354379e-02
k0420     l04  l20  -4.632568e-02
k0421     l04  l21  -6.029512e-02
k0422     l04  l22  -3.333178e-02
k0423     l04  l23  -3.695933e-02
k0424     l04  l24  -3.637861e-02
k0426     l04  l26   1.394184e-01
k0427     l04  l27   6.046928e-01
k0428     l04  l28   1.459508e-01
k0429     l04  l29   9.060553e-02
k0430     l04  l30   6.895757e-02
k0432     l04  l32  -4.534881e-02
k0433     l04  l33  -5.896913e-02
k0434     l04  l34  -3.269983e-02
k0506     l05  l06   2.216900e-01
k0507     l05  l07   1.679487e-01
k0508     l05  l08   6.952156e-02
k0510     l05  l10  -3.307622e-02
k0511     l05  l11  -3.373226e-02
k0512     l05  l12  -1.790966e-02
k0513     l05  l13  -3.492228e-02
k0514     l05  l14  -3.672661e-02
k0516     l05  l16   1.280179e-01
k0517     l05  l17   3.162775e-01
k0518     l05  l18   1.684377e-01
k0519     l05  l19   6.923636e-02
k0521     l05  l21  -3.342003e-02
k0522     l05  l22  -3.405429e-02
k0523     l05  l23  -1.824559e-02
k0524     l05  l24  -3.458913e-02
k0525     l05  l25  -3.638282e-02
k0527     l05  l27   1.449522e-01
k0528     l05  l28   5.178123e-01
k0529     l05  l29   1.844091e-01
k0530     l05  l30   1.733807e-01
k0531     l05  l31   6.895757e-02
k0533     l05  l33  -3.269983e-02
k0534     l05  l34  -3.337387e-02
k0607     l06  l07   2.283029e-01
k0608     l06  l08   9.459180e-02
k0609     l06  l09   3.353203e-02
k0611     l06  l11  -1.768148e-02
k0612     l06  l12  -1.856927e-02
k0613     l06  l13  -1.788272e-02
k0614     l06  l14  -3.629903e-02
k0615     l06  l15  -3.385332e-02
k0617     l06  l17   1.653990e-01
k0618     l06  l18   1.725609e-01
k0619     l06  l19   9.460235e-02
k0620     l06  l20   3.389339e-02
k0622     l06  l22  -1.788486e-02
k0624     l06  l24  -1.767948e-02
k0625     l06  l25  -3.585965e-02
k0626     l06  l26  -3.349605e-02
k0628     l06  l28   1.921670e-01
k0630     l06  l30   1.878908e-01
k0631     l06  l31   9.250501e-02
k0632     l06  l32   3.306500e-02
k0634     l06  l34  -1.746253e-02
k0708     l07  l08   1.679048e-01
k0710     l07  l10  -3.688462e-02
k0711     l07  l11  -3.504003e-02
k0712     l07  l12  -1.817031e-02
k0713     l07  l13  -3.456427e-02
k0714     l07  l14  -3.392313e-02
k0716     l07  l16   7.109425e-02
k0717     l07  l17   1.918788e-01
k0718     l07  l18   5.075674e-01
k0719     l07  l19   1.474078e-01
k0721     l07  l21  -3.734335e-02
k0722     l07  l22  -3.545916e-02
k0723     l07  l23  -1.851577e-02
k0724     l07  l24  -3.416263e-02
k0725     l07  l25  -3.349292e-02
k0727     l07  l27   7.048591e-02
k0728     l07  l28   1.745938e-01
k0729     l07  l29   1.886060e-01
k0730     l07  l30   5.178123e-01
k0731     l07  l31   1.459508e-01
k0733     l07  l33  -3.637861e-02
k0734     l07  l34  -3.458913e-02
k0809     l08  l09   1.535241e-01
k0811     l08  l11  -3.688462e-02
k0812     l08  l12  -3.684274e-02
k0813     l08  l13  -3.387173e-02
k0814     l08  l14  -6.126053e-02
k0815     l08  l15  -4.709784e-02
k0817     l08  l17   7.608189e-02
k0818     l08  l18   1.481957e-01
k0819     l08  l19   5.956108e-01
k0820     l08  l20   1.420260e-01
k0822     l08  l22  -3.733195e-02
k0824     l08  l24  -3.349292e-02
k0825     l08  l25  -6.047408e-02
k0826     l08  l26  -4.650533e-02
k0828     l08  l28   7.048591e-02
k0830     l08  l30   1.449522e-01
k0831     l08  l31   6.046928e-01
k0832     l08  l32   1.394184e-01
k0834     l08  l34  -3.638282e-02
k0910     l09  l10   1.535241e-01
k0912     l09  l12  -3.439853e-02
k0914     l09  l14  -4.709784e-02
k0915     l09  l15  -6.126053e-02
k0916     l09  l16  -4.709784e-02
k0919     l09  l19   1.420260e-01
k0920     l09  l20   5.956108e-01
k0921     l09  l21   1.420260e-01
k0923     l09  l23   3.508848e-02
k0925     l09  l25  -4.650533e-02
k0926     l09  l26  -6.047408e-02
k0927     l09  l27  -4.650533e-02
k0929     l09  l29  -3.287535e-02
k0931     l09  l31   1.394184e-01
k0932     l09  l32   6.046928e-01
k0933     l09  l33   1.394184e-01
k1011     l10  l11   1.679048e-01
k1013     l10  l13   7.060212e-02
k1015     l10  l15  -4.709784e-02
k1016     l10  l16  -6.126053e-02
k1017     l10  l17  -3.558023e-02
k1018     l10  l18  -3.879343e-02
k1020     l10  l20   1.420260e-01
k1021     l10  l21   5.956108e-01
k1022     l10  l22   1.485715e-01
k1023     l10  l23   9.812537e-02
k1024     l10  l24   7.048591e-02
k1026     l10  l26  -4.650533e-02
k1027     l10  l27  -6.047408e-02
k1028     l10  l28  -3.349292e-02
k1029     l10  l29  -3.518616e-02
k1030     l10  l30  -3.638282e-02
k1032     l10  l32   1.394184e-01
k1033     l10  l33   6.046928e-01
k1034     l10  l34   1.449522e-01
k1112     l11  l12   2.240723e-01
k1113     l11  l13   1.684803e-01
k1114     l11  l14   7.109425e-02
k1116     l11  l16  -3.392313e-02
k1117     l11  l17  -3.616845e-02
k1118     l11  l18  -3.699951e-02
k1119     l11  l19  -3.734335e-02
k1121     l11  l21   1.474078e-01
k1122     l11  l22   5.046191e-01
k1123     l11  l23   1.921670e-01
k1124     l11  l24   1.745938e-01
k1125     l11  l25   7.048591e-02
k1127     l11  l27  -3.349292e-02
k1128     l11  l28  -3.416263e-02
k1129     l11  l29  -1.735187e-02
k1130     l11  l30  -3.458913e-02
k1131     l11  l31  -3.637861e-02
k1133     l11  l33   1.459508e-01
k1134     l11  l34   5.178123e-01
k1213     l12  l13   2.313538e-01
k1214     l12  l14   9.846551e-02
k1215     l12  l15   3.498429e-02
k1217     l12  l17  -1.925380e-02
k1218     l12  l18  -1.925144e-02
k1219     l12  l19  -3.739624e-02
k1220     l12  l20  -3.493879e-02
k1222     l12  l22   1.931394e-01
k1224     l12  l24   1.886060e-01
k1225     l12  l25   9.607130e-02
k1226     l12  l26   3.443827e-02
k1228     l12  l28  -1.817266e-02
k1230     l12  l30  -1.790749e-02
k1231     l12  l31  -3.626523e-02
k1232     l12  l32  -3.377101e-02
k1234     l12  l34   1.461339e-01
k1314     l13  l14   1.734750e-01
k1316     l13  l16  -3.792001e-02
k1317     l13  l17  -3.754002e-02
k1318     l13  l18  -3.668595e-02
k1319     l13  l19  -3.439827e-02
k1321     l13  l21   7.221428e-02
k1322     l13  l22   1.757924e-01
k1323     l13  l23   1.967860e-01
k1324     l13  l24   5.046191e-01
k1325     l13  l25   1.485715e-01
k1327     l13  l27  -3.733195e-02
k1328     l13  l28  -3.545916e-02
k1329     l13  l29  -1.755344e-02
k1330     l13  l30  -3.405429e-02
k1331     l13  l31  -3.333178e-02
k1333     l13  l33   6.841018e-02
k1334     l13  l34   1.522628e-01
k1415     l14  l15   1.579312e-01
k1417     l14  l17  -3.940831e-02
k1418     l14  l18  -3.613781e-02
k1419     l14  l19  -6.221149e-02
k1420     l14  l20  -4.784031e-02
k1422     l14  l22   7.221428e-02
k1424     l14  l24   1.474078e-01
k1425     l14  l25   5.956108e-01
k1426     l14  l26   1.420260e-01
k1428     l14  l28  -3.734335e-02
k1430     l14  l30  -3.342003e-02
k1431     l14  l31  -6.029512e-02
k1432     l14  l32  -4.632568e-02
k1434     l14  l34   6.923636e-02
k1516     l15  l16   1.579312e-01
k1519     l15  l19  -4.784031e-02
k1520     l15  l20  -6.221149e-02
k1521     l15  l21  -4.784031e-02
k1523     l15  l23  -3.559845e-02
k1525     l15  l25   1.420260e-01
k1526     l15  l26   5.956108e-01
k1527     l15  l27   1.420260e-01
k1529     l15  l29   3.326533e-02
k1531     l15  l31  -4.632568e-02
k1532     l15  l32  -6.029512e-02
k1533     l15  l33  -4.632568e-02
k1617     l16  l17   1.714397e-01
k1618     l16  l18   7.795431e-02
k1620     l16  l20  -4.784031e-02
k1621     l16  l21  -6.221149e-02
k1622     l16  l22  -3.439827e-02
k1623     l16  l23  -3.811409e-02
k1624     l16  l24  -3.734335e-02
k1626     l16  l26   1.420260e-01
k1627     l16  l27   5.956108e-01
k1628     l16  l28   1.474078e-01
k1629     l16  l29   9.261786e-02
k1630     l16  l30   6.923636e-02
k1632     l16  l32  -4.632568e-02
k1633     l16  l33  -6.029512e-02
k1634     l16  l34  -3.342003e-02
k1718     l17  l18   2.524424e-01
k1719     l17  l19   7.795431e-02
k1721     l17  l21  -3.613781e-02
k1722     l17  l22  -3.668595e-02
k1723     l17  l23  -1.961491e-02
k1724     l17  l24  -3.699951e-02
k1725     l17  l25  -3.879343e-02
k1727     l17  l27   1.481957e-01
k1728     l17  l28   5.075674e-01
k1729     l17  l29   1.693632e-01
k1730     l17  l30   1.684377e-01
k1731     l17  l31   7.354379e-02
k1733     l17  l33  -3.500838e-02
k1734     l17  l34  -3.563114e-02
k1819     l18  l19   1.714397e-01
k1821     l18  l21  -3.940831e-02
k1822     l18  l22  -3.754002e-02
k1823     l18  l23  -1.961732e-02
k1824     l18  l24  -3.616845e-02
k1825     l18  l25  -3.558023e-02
k1827     l18  l27   7.608189e-02
k1828     l18  l28   1.918788e-01
k1829     l18  l29   1.623341e-01
k1830     l18  l30   3.162775e-01
k1831     l18  l31   1.302866e-01
k1833     l18  l33  -3.814594e-02
k1834     l18  l34  -3.643719e-02
k1920     l19  l20   1.579312e-01
k1922     l19  l22  -3.792001e-02
k1924     l19  l24  -3.392313e-02
k1925     l19  l25  -6.126053e-02
k1926     l19  l26  -4.709784e-02
k1928     l19  l28   7.109425e-02
k1930     l19  l30   1.280179e-01
k1931     l19  l31   4.122724e-01
k1932     l19  l32   1.290776e-01
k1934     l19  l34  -3.672661e-02
k2021     l20  l21   1.579312e-01
k2023     l20  l23   3.564482e-02
k2025     l20  l25  -4.709784e-02
k2026     l20  l26  -6.126053e-02
k2027     l20  l27  -4.709784e-02
k2029     l20  l29  -3.322599e-02
k2031     l20  l31   1.290776e-01
k2032     l20  l32   4.122724e-01
k2033     l20  l33   1.290776e-01
k2122     l21  l22   1.734750e-01
k2123     l21  l23   1.006091e-01
k2124     l21  l24   7.109425e-02
k2126     l21  l26  -4.709784e-02
k2127     l21  l27  -6.126053e-02
k2128     l21  l28  -3.392313e-02
k2129     l21  l29  -3.561639e-02
k2130     l21  l30  -3.672661e-02
k2132     l21  l32   1.290776e-01
k2133     l21  l33   4.122724e-01
k2134     l21  l34   1.280179e-01
k2223     l22  l23   2.357219e-01
k2224     l22  l24   1.684803e-01
k2225     l22  l25   7.060212e-02
k2227     l22  l27  -3.387173e-02
k2228     l22  l28  -3.456427e-02
k2229     l22  l29  -1.755135e-02
k2230     l22  l30  -3.492228e-02
k2231     l22  l31  -3.671071e-02
k2233     l22  l33   1.296870e-01
k2234     l22  l34   3.103859e-01
k2324     l23  l24   2.283029e-01
k2326     l23  l26  -3.504799e-02
k2327     l23  l27  -3.754886e-02
k2328     l23  l28  -1.851337e-02
k2329     l23  l29  -1.856927e-02
k2330     l23  l30  -1.824780e-02
k2332     l23  l32   3.444356e-02
k2333     l23  l33   9.404365e-02
k2334     l23  l34   1.430177e-01
k2425     l24  l25   1.679048e-01
k2427     l24  l27  -3.688462e-02
k2428     l24  l28  -3.504003e-02
k2429     l24  l29  -1.735383e-02
k2430     l24  l30  -3.373226e-02
k2431     l24  l31  -3.303869e-02
k2433     l24  l33   6.910068e-02
k2434     l24  l34   1.679487e-01
k2526     l25  l26   1.535241e-01
k2528     l25  l28  -3.688462e-02
k2530     l25  l30  -3.307622e-02
k2531     l25  l31  -5.965545e-02
k2532     l25  l32  -4.586672e-02
k2534     l25  l34   6.952156e-02
k2627     l26  l27   1.535241e-01
k2629     l26  l29   3.291066e-02
k2631     l26  l31  -4.586672e-02
k2632     l26  l32  -5.965545e-02
k2633     l26  l33  -4.586672e-02
k2728     l27  l28   1.679048e-01
k2729     l27  l29   9.262308e-02
k2730     l27  l30   6.952156e-02
k2732     l27  l32  -4.586672e-02
k2733     l27  l33  -5.965545e-02
k2734     l27  l34  -3.307622e-02
k2829     l28  l29   2.240723e-01
k2830     l28  l30   1.679487e-01
k2831     l28  l31   6.910068e-02
k2833     l28  l33  -3.303869e-02
k2834     l28  l34  -3.373226e-02
k2930     l29  l30   2.175819e-01
k2932     l29  l32  -3.242106e-02
k2933     l29  l33  -3.472154e-02
k2934     l29  l34  -1.713711e-02
k3031     l30  l31   1.631271e-01
k3033     l30  l33  -3.598101e-02
k3034     l30  l34  -3.421593e-02
k3132     l31  l32   1.497062e-01
k3134     l31  l34  -3.598101e-02
k3233     l32  l33   1.497062e-01
k3334     l33  l34   1.631271e-01

.ends coil
