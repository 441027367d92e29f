* Ankora first integrator

.subckt ankora_int1 topp topn sump sumn v1p v1n vcmi vcm phi2 rst vdd vss

* Integrating capacitors
xcip0 sump v1p cap_cmim w=9.4u l=9.4u ; 15 units as in the DAC, a1 = 1
xcip1 sump v1p cap_cmim w=9.4u l=9.4u
xcip2 sump v1p cap_cmim w=9.4u l=9.4u
xcip3 sump v1p cap_cmim w=9.4u l=9.4u
xcip4 sump v1p cap_cmim w=9.4u l=9.4u
xcip5 sump v1p cap_cmim w=9.4u l=9.4u
xcip6 sump v1p cap_cmim w=9.4u l=9.4u
xcip7 sump v1p cap_cmim w=9.4u l=9.4u
xcip8 sump v1p cap_cmim w=9.4u l=9.4u
xcip9 sump v1p cap_cmim w=9.4u l=9.4u
xcip10 sump v1p cap_cmim w=9.4u l=9.4u
xcip11 sump v1p cap_cmim w=9.4u l=9.4u
xcip12 sump v1p cap_cmim w=9.4u l=9.4u
xcip13 sump v1p cap_cmim w=9.4u l=9.4u
xcip14 sump v1p cap_cmim w=9.4u l=9.4u
xcin0 sumn v1n cap_cmim w=9.4u l=9.4u ; 15 units as in the DAC, a1 = 1
xcin1 sumn v1n cap_cmim w=9.4u l=9.4u
xcin2 sumn v1n cap_cmim w=9.4u l=9.4u
xcin3 sumn v1n cap_cmim w=9.4u l=9.4u
xcin4 sumn v1n cap_cmim w=9.4u l=9.4u
xcin5 sumn v1n cap_cmim w=9.4u l=9.4u
xcin6 sumn v1n cap_cmim w=9.4u l=9.4u
xcin7 sumn v1n cap_cmim w=9.4u l=9.4u
xcin8 sumn v1n cap_cmim w=9.4u l=9.4u
xcin9 sumn v1n cap_cmim w=9.4u l=9.4u
xcin10 sumn v1n cap_cmim w=9.4u l=9.4u
xcin11 sumn v1n cap_cmim w=9.4u l=9.4u
xcin12 sumn v1n cap_cmim w=9.4u l=9.4u
xcin13 sumn v1n cap_cmim w=9.4u l=9.4u
xcin14 sumn v1n cap_cmim w=9.4u l=9.4u

* Top plates to the summing nodes in phi2
xsp topp phi2 sump vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as the VCMI switch
xsn topn phi2 sumn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Reset precharges Ci1 between VCMI and VCM
xir rst_b rst vdd vss sg13g2_inv_1
xrsp sump rst vcmi vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrsn sumn rst vcmi vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrop v1p rst vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; outputs held at VCM against the OTA
xropp v1p rst_b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xron v1n rst vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xronp v1n rst_b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Wire loads
* The 30 Ci1 units stand in an array about 70 by 60 um between OTA1 and int2.
xwsp sump vss cparasitic c=20f ; across the 15 Ci1 top plates and to the OTA1 input, about 160 um
xwsn sumn vss cparasitic c=20f ; as sump
xwop v1p vss cparasitic c=30f ; across the 15 Ci1 bottom plates, then to int2 and the adder, about 250 um
xwon v1n vss cparasitic c=30f ; as v1p

.ends ankora_int1
