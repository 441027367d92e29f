* Ankora blocks for whole-macro benches
.include ../circuits/ankora.spice
.include ../circuits/ankora_bias.spice
.include ../circuits/ankora_clkgen.spice
.include ../circuits/ankora_dac.spice
.include ../circuits/ankora_int1.spice
.include ../circuits/ankora_ota1.spice
.include ../circuits/ankora_int2.spice
.include ../circuits/ankora_ota2.spice
.include ../circuits/ankora_adder.spice
.include ../circuits/ankora_flash.spice
.include sg13g2_stdcell.spice
