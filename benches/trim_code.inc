* ----------------------------------------------------------------------------
* trim_code.inc  static trim code through 10 kohm, following VDD
* ----------------------------------------------------------------------------
* Each TRIM pin is driven as a logic output on the same supply would drive
* it, through 10 kohm. Default code 8; a deck may set t3..t0.

.param t3=1 t2=0 t1=0 t0=0

et3  TS3 0 VDD 0 {t3}
et2  TS2 0 VDD 0 {t2}
et1  TS1 0 VDD 0 {t1}
et0  TS0 0 VDD 0 {t0}
rt3  TS3 TRIM3 10k
rt2  TS2 TRIM2 10k
rt1  TS1 TRIM1 10k
rt0  TS0 TRIM0 10k
