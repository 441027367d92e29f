* Ankora simulator options for every bench in which a latch decides

* Gear with the default truncation tolerance of 1 keeps each step shorter than
* a latch's regeneration time constant, so a decision is not damped away.
.options method=gear trtol=1 klu
