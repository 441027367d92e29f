* Ankora simulator options for every bench in which a latch decides

* Gear with the default truncation tolerance of 1 keeps each step shorter than
* a latch's regeneration time constant, so a decision is not damped away.
* KLU is left out. On the whole macro it doubled the Newton iterations per time
* point against the default solver, and its runs stopped with "timestep too small"
* where the same deck with the default solver ran on.
.options method=gear trtol=1
