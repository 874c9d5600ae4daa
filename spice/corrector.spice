* =============================================================================
* corrector.spice  rising-edge trim over 255 unit legs
* =============================================================================

* -----------------------------------------------------------------------------
* Unit groups
* -----------------------------------------------------------------------------

* Every unit is its own instance, so each takes its own mismatch draw and the
* same corner shift.

.subckt corrector_pair VDD VBL D
xu1      VDD VBL D                                               corrector_unit
xu2      VDD VBL D                                               corrector_unit
.ends

.subckt corrector_quad VDD VBL D
xp1      VDD VBL D                                               corrector_pair
xp2      VDD VBL D                                               corrector_pair
.ends

.subckt corrector_octet VDD VBL D
xq1      VDD VBL D                                               corrector_quad
xq2      VDD VBL D                                               corrector_quad
.ends

* -----------------------------------------------------------------------------
* Corrector
* -----------------------------------------------------------------------------

* Legs 0 and 1 are a quarter and a half unit, legs 2 to 4 are binary, and
* CODE7 to CODE5 select up to seven unary segments of eight units.

.subckt corrector VDD VSS VBN VBP IN CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1
+ CODE0 OUT

xcore    VDD VSS VBN VBP IN CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+        OUT vbl l0 l1 l2 l3 l4 s1 s2 s3 s4 s5 s6 s7              corrector_core

xfine    VDD vbl l0 l1                                           corrector_fine
xleg2    VDD vbl l2                                              corrector_unit
xleg3    VDD vbl l3                                              corrector_pair
xleg4    VDD vbl l4                                              corrector_quad

xseg1    VDD vbl s1                                              corrector_octet
xseg2    VDD vbl s2                                              corrector_octet
xseg3    VDD vbl s3                                              corrector_octet
xseg4    VDD vbl s4                                              corrector_octet
xseg5    VDD vbl s5                                              corrector_octet
xseg6    VDD vbl s6                                              corrector_octet
xseg7    VDD vbl s7                                              corrector_octet

.ends
