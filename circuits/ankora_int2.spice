* Ankora second integrator

.subckt ankora_int2 v1p v1n sump sumn v2p v2n vcmi vcm phi1 phi1e phi2 rst vdd vss

* Local complements
xi1 phi1_b phi1 vdd vss sg13g2_inv_1
xi2 phi2_b phi2 vdd vss sg13g2_inv_1
xir rst_b rst vdd vss sg13g2_inv_1

* Sampling capacitors, 2 units of 125 fF
xcsp0 tp bp cap_cmim w=9.13u l=9.13u ; C2s = 0.25 pF
xcsp1 tp bp cap_cmim w=9.13u l=9.13u
xcsn0 tn bn cap_cmim w=9.13u l=9.13u ; 
xcsn1 tn bn cap_cmim w=9.13u l=9.13u

* Integrating capacitors, 4 units, a2 = 0.5
xcip0 sump v2p cap_cmim w=9.13u l=9.13u ; C2i = 0.5 pF
xcip1 sump v2p cap_cmim w=9.13u l=9.13u
xcip2 sump v2p cap_cmim w=9.13u l=9.13u
xcip3 sump v2p cap_cmim w=9.13u l=9.13u
xcin0 sumn v2n cap_cmim w=9.13u l=9.13u ; 
xcin1 sumn v2n cap_cmim w=9.13u l=9.13u
xcin2 sumn v2n cap_cmim w=9.13u l=9.13u
xcin3 sumn v2n cap_cmim w=9.13u l=9.13u

* Bottom plates sample v1 in phi1 and return to VCM in phi2
xb1p bp phi1 v1p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb1pp bp phi1_b v1p vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb1n bn phi1 v1n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb1np bn phi1_b v1n vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2p bp phi2 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb2pp bp phi2_b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2n bn phi2 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb2np bn phi2_b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Top plates to VCMI in phi1e and to the summing nodes in phi2
xt1p tp phi1e vcmi vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt1n tn phi1e vcmi vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt2p tp phi2 sump vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt2n tn phi2 sumn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Reset precharges C2i between VCMI and VCM
xrsp sump rst vcmi vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrsn sumn rst vcmi vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrop v2p rst vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xropp v2p rst_b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xron v2n rst vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xronp v2n rst_b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Wire loads
* The 12 capacitors stand in an array about 35 by 45 um beside OTA2.
xwsp sump vss cparasitic c=10f ; across the 4 C2i top plates and to the OTA2 input, about 80 um
xwsn sumn vss cparasitic c=10f ; as sump
xwop v2p vss cparasitic c=20f ; across the 4 C2i bottom plates, then to the adder, about 160 um
xwon v2n vss cparasitic c=20f ; as v2p

.ends ankora_int2
