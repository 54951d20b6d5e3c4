* =============================================================================
* bootswitch.sp  bootstrapped NMOS switch pair with cascoded discharge
* =============================================================================
* The gate node G is lifted to IN + VDDA while ON is high, so both switches
* (IN to OUTA, IN to OUTB) keep a constant gate drive.  XMDC keeps the
* discharge device below VDDA while G is lifted.  Tie OUTB to OUTA where a
* single switch of twice wsw is wanted.

.subckt bootswitch VDDA VSSA IN OUTA OUTB ON ONB wsw=6u wcb=11u

* -----------------------------------------------------------------------------
* Switches
* -----------------------------------------------------------------------------
XSA    OUTA G    IN   VSSA sg13_lv_nmos w={wsw} l=0.13u ng=2   ; ron <= 400 ohm at 0.8 V, ss_cold
XSB    OUTB G    IN   VSSA sg13_lv_nmos w={wsw} l=0.13u ng=2   ; same as XSA

* -----------------------------------------------------------------------------
* Bootstrap capacitor
* -----------------------------------------------------------------------------
XCB    BT   BB   cap_cmim w={wcb} l={wcb}                       ; 180 fF, boost about 0.83 VDDA

* -----------------------------------------------------------------------------
* Precharge while off
* -----------------------------------------------------------------------------
XMCB   BB   ONB  VSSA VSSA sg13_lv_nmos w=1u l=0.13u           ; bottom plate to VSSA
XMCT   VDDA G    BT   BT   sg13_lv_pmos w=3u l=0.13u           ; clamps the top plate to VDDA at turn-on

* -----------------------------------------------------------------------------
* Boost while on
* -----------------------------------------------------------------------------
* XMBS pulls the bottom plate toward IN before G has risen.  Without it the
* plate floats while G charges from the top plate, dips about 0.25 V below
* VSSA, and XMX1 and XMX2 see more than VDDA + 0.1 V.
XMTG   G    X    BT   BT   sg13_lv_pmos w=3u l=0.25u           ; sets the rise time, long L leaks 5x less when off
XMBI   BB   G    IN   VSSA sg13_lv_nmos w=2u l=0.13u           ; bottom plate onto IN
XMBS   BB   ON   IN   VSSA sg13_lv_nmos w=0.3u l=0.5u          ; starts the bottom plate at once
XMX1   X    ON   XS   VSSA sg13_lv_nmos w=2u l=0.13u           ; overpowers XMX2 so G starts early
XMX1S  XS   ON   BB   VSSA sg13_lv_nmos w=2u l=0.13u           ; stacked with XMX1, cuts its off-state leak 4x
XMX2   X    ON   VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u         ; weak, turns XMTG off while off

* -----------------------------------------------------------------------------
* Discharge
* -----------------------------------------------------------------------------
XMDC   G    VDDA D    VSSA sg13_lv_nmos w=1u l=0.13u           ; cascode, splits the lifted gate voltage
XMDN   D    ONB  VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u         ; weaker than XMDC so that D falls with G

.ends bootswitch
