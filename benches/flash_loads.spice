* Ankora flash capture loads

* Capture flip-flop inputs, each taken as one kit inverter and its wire
xl0 d0 c0 vdd vss sg13g2_inv_1
xl1 d1 c1 vdd vss sg13g2_inv_1
xl2 d2 c2 vdd vss sg13g2_inv_1
xl3 d3 c3 vdd vss sg13g2_inv_1
xl4 d4 c4 vdd vss sg13g2_inv_1
xl5 d5 c5 vdd vss sg13g2_inv_1
xl6 d6 c6 vdd vss sg13g2_inv_1
xl7 d7 c7 vdd vss sg13g2_inv_1
xl8 d8 c8 vdd vss sg13g2_inv_1
xl9 d9 c9 vdd vss sg13g2_inv_1
xl10 d10 c10 vdd vss sg13g2_inv_1
xl11 d11 c11 vdd vss sg13g2_inv_1
xl12 d12 c12 vdd vss sg13g2_inv_1
xl13 d13 c13 vdd vss sg13g2_inv_1
xl14 d14 c14 vdd vss sg13g2_inv_1
xw0 c0 vss cparasitic c=3f
xw1 c1 vss cparasitic c=3f
xw2 c2 vss cparasitic c=3f
xw3 c3 vss cparasitic c=3f
xw4 c4 vss cparasitic c=3f
xw5 c5 vss cparasitic c=3f
xw6 c6 vss cparasitic c=3f
xw7 c7 vss cparasitic c=3f
xw8 c8 vss cparasitic c=3f
xw9 c9 vss cparasitic c=3f
xw10 c10 vss cparasitic c=3f
xw11 c11 vss cparasitic c=3f
xw12 c12 vss cparasitic c=3f
xw13 c13 vss cparasitic c=3f
xw14 c14 vss cparasitic c=3f
