* =============================================================================
* comparator.sp  StrongARM comparator with reference pair and SR latch
* =============================================================================

.subckt comparator VDDA VSSA INP INN REFP REFN CLK PD OUT

* -----------------------------------------------------------------------------
* Clocked tails
* -----------------------------------------------------------------------------
Xtail_in  sin  CLK VSSA VSSA sg13_lv_nmos w=2u   l=0.13u ng=2 ; fast turn-on, sets integration current
Xtail_ref sref CLK VSSA VSSA sg13_lv_nmos w=2u   l=0.13u ng=2 ; matches the input tail

* -----------------------------------------------------------------------------
* Input and reference pairs
* -----------------------------------------------------------------------------
* REFN pulls the same node as INP, so the node falls first when
* (INP - INN) > (REFP - REFN).
Xin_p  dl INP  sin  VSSA sg13_lv_nmos w=6u   l=0.3u  ng=4 ; area for offset, longer L for lower Vt
Xin_n  dr INN  sin  VSSA sg13_lv_nmos w=6u   l=0.3u  ng=4 ; as Xin_p
Xref_n dl REFN sref VSSA sg13_lv_nmos w=6u   l=0.3u  ng=4 ; same gm as the input pair
Xref_p dr REFP sref VSSA sg13_lv_nmos w=6u   l=0.3u  ng=4 ; as Xref_n

* -----------------------------------------------------------------------------
* Regenerative latch
* -----------------------------------------------------------------------------
Xlat_nl ol or dl   VSSA sg13_lv_nmos w=2u   l=0.13u ; min L, the off one holds the full rail when decided
Xlat_nr or ol dr   VSSA sg13_lv_nmos w=2u   l=0.13u ; as Xlat_nl
Xlat_pl ol or VDDA VDDA sg13_lv_pmos w=2u   l=0.25u ; restores the losing side, area for offset
Xlat_pr or ol VDDA VDDA sg13_lv_pmos w=2u   l=0.25u ; as Xlat_pl

* -----------------------------------------------------------------------------
* Reset
* -----------------------------------------------------------------------------
* In sleep CLK stays high with the latch decided, so three of these stand
* off across the full rail. L = 0.25 um leaks a sixth of minimum length there.
Xrst_ol ol CLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.25u ; precharge inside 5 ns, long L for sleep leakage
Xrst_or or CLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.25u ; as Xrst_ol
Xrst_dl dl CLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.25u ; clears the previous decision from dl
Xrst_dr dr CLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.25u ; as Xrst_dl

* -----------------------------------------------------------------------------
* Output hold
* -----------------------------------------------------------------------------
* Buffer the latch nodes before the hold latch. A NAND pair on the nodes
* themselves loads them with a capacitance that follows the held state, which
* gives the comparator memory of more than 10 mV.
Xbuf_ln sl ol VSSA VSSA sg13_lv_nmos w=0.74u l=0.13u ; equal, state-free load on ol
Xbuf_lp sl ol VDDA VDDA sg13_lv_pmos w=0.6u  l=0.25u ; gate area of the cell PMOS, a tenth of its leak
Xbuf_rn sr or VSSA VSSA sg13_lv_nmos w=0.74u l=0.13u ; as Xbuf_ln
Xbuf_rp sr or VDDA VDDA sg13_lv_pmos w=0.6u  l=0.25u ; as Xbuf_lp
* PD clears OUT, so the decisions and the DAC code they set are defined at
* power-on and in sleep.
Xsr_q  OUT  PD OUTB sr VDDA VSSA sg13g2_nor3_1 ; sr next to the output, PD on the rail side
Xsr_qb OUTB sl OUT  VDDA VSSA sg13g2_nor2_1    ; holds through reset, drives 20 fF

.ends comparator
