* Ankora passive adder

.subckt ankora_adder inp inn v1p v1n v2p v2n outp outn clk phi1 phi1_b phi2 phi2_b vcm vdd vss

* Delay phi1 so the bottom plates open after the top plates
XMD1P d1 phi1 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; slow stage for delay
XMD1N d1 phi1 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; slow stage for delay
XMD2P d2 d1 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; slow stage for delay
XMD2N d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; slow stage for delay
XMD3P phi1d_b d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD3N phi1d_b d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD4P phi1d phi1d_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives six gates
XMD4N phi1d phi1d_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives six gates

* Top plate reset, outp
* The top plates are held at 0 V while CLK is high. The reset closes as the strobe
* falls, so the comparators' reset kick goes to ground rather than into the bottom
* plates, and it opens on CLK falling, ahead of phi1 and the bottom plates.
XMTpN outp clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; resets to 0 V, where the flash's PMOS inputs have full drive
XCWpT outp vss cparasitic c=10f

* Branch inn to outp
XMSupN bup phi1d inn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sampling, settles in phi1
XMSupP bup phi1d_b inn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sampling, settles in phi1
XMRupN bup phi2 vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; settles before strobe at ss
XMRupP bup phi2_b vcm vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; 0.6 V of gate drive at vcm, where the NMOS has 0.48 V at ss 1.08 V
XCup0 outp bup cap_cmim w=11.5u l=11.5u ; 200 fF unit
XCWup bup vss cparasitic c=5f

* Branch v1n to outp
XMSapN bap phi1d v1n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sampling, settles in phi1
XMSapP bap phi1d_b v1n vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sampling, settles in phi1
XMRapN bap phi2 vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; settles before strobe at ss
XMRapP bap phi2_b vcm vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; as the input branch, for twice the capacitance
XCap0 outp bap cap_cmim w=11.5u l=11.5u ; 200 fF unit
XCap1 outp bap cap_cmim w=11.5u l=11.5u ; 200 fF unit
XCWap bap vss cparasitic c=5f

* Branch v2n to outp
XMSbpN bbp phi1d v2n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sampling, settles in phi1
XMSbpP bbp phi1d_b v2n vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sampling, settles in phi1
XMRbpN bbp phi2 vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; settles before strobe at ss
XMRbpP bbp phi2_b vcm vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; as the input branch, for twice the capacitance
XCbp0 outp bbp cap_cmim w=11.5u l=11.5u ; 200 fF unit
XCbp1 outp bbp cap_cmim w=11.5u l=11.5u ; 200 fF unit
XCWbp bbp vss cparasitic c=5f

* Top plate reset, outn
XMTnN outn clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; resets to 0 V, where the flash's PMOS inputs have full drive
XCWnT outn vss cparasitic c=10f

* Branch inp to outn
XMSunN bun phi1d inp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sampling, settles in phi1
XMSunP bun phi1d_b inp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sampling, settles in phi1
XMRunN bun phi2 vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; settles before strobe at ss
XMRunP bun phi2_b vcm vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; 0.6 V of gate drive at vcm, where the NMOS has 0.48 V at ss 1.08 V
XCun0 outn bun cap_cmim w=11.5u l=11.5u ; 200 fF unit
XCWun bun vss cparasitic c=5f

* Branch v1p to outn
XMSanN ban phi1d v1p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sampling, settles in phi1
XMSanP ban phi1d_b v1p vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sampling, settles in phi1
XMRanN ban phi2 vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; settles before strobe at ss
XMRanP ban phi2_b vcm vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; as the input branch, for twice the capacitance
XCan0 outn ban cap_cmim w=11.5u l=11.5u ; 200 fF unit
XCan1 outn ban cap_cmim w=11.5u l=11.5u ; 200 fF unit
XCWan ban vss cparasitic c=5f

* Branch v2p to outn
XMSbnN bbn phi1d v2p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sampling, settles in phi1
XMSbnP bbn phi1d_b v2p vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sampling, settles in phi1
XMRbnN bbn phi2 vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; settles before strobe at ss
XMRbnP bbn phi2_b vcm vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; as the input branch, for twice the capacitance
XCbn0 outn bbn cap_cmim w=11.5u l=11.5u ; 200 fF unit
XCbn1 outn bbn cap_cmim w=11.5u l=11.5u ; 200 fF unit
XCWbn bbn vss cparasitic c=5f

.ends ankora_adder
