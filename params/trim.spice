* ==========================================================================
* trim.spice  committed cutoff trim code
* ==========================================================================
* Chosen by the trim bench at typical, 27 C, and held at every corner.
.param trim_code = 3
.param trim2 = 0
.param trim1 = 1
.param trim0 = 1
