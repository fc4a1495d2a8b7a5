* edge times are whole numbers of 2^-40 s ticks (q rounds to 0.9 ps), so that every breakpoint is exact. With
* decimal times a source's next breakpoint could come out a few ulps early. The source then took the PH4 rise at
* 135 us for the end of the previous period, and the first step crossed the whole edge and stopped the run.
.param tick=9.094947017729282e-13
.func q(t) {floor(t/tick + 0.5)*tick}
