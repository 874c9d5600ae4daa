* corrector.sp  corrector duty over all codes and supply

.include ../spice/corrector.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* Code 0 is held from the start while the leg biases settle, then code k from
* start + (k-1)*hold. The settling pairs follow, each code change 2 ns after a
* slow clock rising edge as the calibrator gives it, then code 128 with the
* supply stepped 50 mV up and down. The settling figure comes from its own
* bench at a finer time step.
.param start  = 300n
.param hold   = 15n
.param first  = 4172n
.param supply = 4672n

* ----------------------------------------------------------------------------
* Supplies, reference and enable
* ----------------------------------------------------------------------------

vdd      vdd      0  pwl(0 {vdd} {supply+30n} {vdd} {supply+31n} {vdd+0.05}
+                        {supply+80n} {vdd+0.05} {supply+81n} {vdd-0.05})
iref     vdd      ibias  10u

ven      en_src   0  pwl(0 0 5n 0 6n {vdd})
ren      en_src   en_in  1k
xen1     en_in    0 0 vdd vdd en_n   sky130_fd_sc_hd__inv_2
xen2     en_n     0 0 vdd vdd en     sky130_fd_sc_hd__inv_2

xbias    vdd 0 ibias en vbn vbp      bias
xfast    vdd 0 en vbn vbp fast       fast_osc

* ----------------------------------------------------------------------------
* Code from the logic
* ----------------------------------------------------------------------------

* Every bit has 80 ps edges and a 1.5 kOhm source.
vc0      c0_src  0  pwl(
+ 0n 0 300n 0 300.08n {vdd} 315n {vdd} 315.08n 0 330n 0
+ 330.08n {vdd} 345n {vdd} 345.08n 0 360n 0 360.08n {vdd} 375n {vdd}
+ 375.08n 0 390n 0 390.08n {vdd} 405n {vdd} 405.08n 0 420n 0
+ 420.08n {vdd} 435n {vdd} 435.08n 0 450n 0 450.08n {vdd} 465n {vdd}
+ 465.08n 0 480n 0 480.08n {vdd} 495n {vdd} 495.08n 0 510n 0
+ 510.08n {vdd} 525n {vdd} 525.08n 0 540n 0 540.08n {vdd} 555n {vdd}
+ 555.08n 0 570n 0 570.08n {vdd} 585n {vdd} 585.08n 0 600n 0
+ 600.08n {vdd} 615n {vdd} 615.08n 0 630n 0 630.08n {vdd} 645n {vdd}
+ 645.08n 0 660n 0 660.08n {vdd} 675n {vdd} 675.08n 0 690n 0
+ 690.08n {vdd} 705n {vdd} 705.08n 0 720n 0 720.08n {vdd} 735n {vdd}
+ 735.08n 0 750n 0 750.08n {vdd} 765n {vdd} 765.08n 0 780n 0
+ 780.08n {vdd} 795n {vdd} 795.08n 0 810n 0 810.08n {vdd} 825n {vdd}
+ 825.08n 0 840n 0 840.08n {vdd} 855n {vdd} 855.08n 0 870n 0
+ 870.08n {vdd} 885n {vdd} 885.08n 0 900n 0 900.08n {vdd} 915n {vdd}
+ 915.08n 0 930n 0 930.08n {vdd} 945n {vdd} 945.08n 0 960n 0
+ 960.08n {vdd} 975n {vdd} 975.08n 0 990n 0 990.08n {vdd} 1005n {vdd}
+ 1005.08n 0 1020n 0 1020.08n {vdd} 1035n {vdd} 1035.08n 0 1050n 0
+ 1050.08n {vdd} 1065n {vdd} 1065.08n 0 1080n 0 1080.08n {vdd} 1095n {vdd}
+ 1095.08n 0 1110n 0 1110.08n {vdd} 1125n {vdd} 1125.08n 0 1140n 0
+ 1140.08n {vdd} 1155n {vdd} 1155.08n 0 1170n 0 1170.08n {vdd} 1185n {vdd}
+ 1185.08n 0 1200n 0 1200.08n {vdd} 1215n {vdd} 1215.08n 0 1230n 0
+ 1230.08n {vdd} 1245n {vdd} 1245.08n 0 1260n 0 1260.08n {vdd} 1275n {vdd}
+ 1275.08n 0 1290n 0 1290.08n {vdd} 1305n {vdd} 1305.08n 0 1320n 0
+ 1320.08n {vdd} 1335n {vdd} 1335.08n 0 1350n 0 1350.08n {vdd} 1365n {vdd}
+ 1365.08n 0 1380n 0 1380.08n {vdd} 1395n {vdd} 1395.08n 0 1410n 0
+ 1410.08n {vdd} 1425n {vdd} 1425.08n 0 1440n 0 1440.08n {vdd} 1455n {vdd}
+ 1455.08n 0 1470n 0 1470.08n {vdd} 1485n {vdd} 1485.08n 0 1500n 0
+ 1500.08n {vdd} 1515n {vdd} 1515.08n 0 1530n 0 1530.08n {vdd} 1545n {vdd}
+ 1545.08n 0 1560n 0 1560.08n {vdd} 1575n {vdd} 1575.08n 0 1590n 0
+ 1590.08n {vdd} 1605n {vdd} 1605.08n 0 1620n 0 1620.08n {vdd} 1635n {vdd}
+ 1635.08n 0 1650n 0 1650.08n {vdd} 1665n {vdd} 1665.08n 0 1680n 0
+ 1680.08n {vdd} 1695n {vdd} 1695.08n 0 1710n 0 1710.08n {vdd} 1725n {vdd}
+ 1725.08n 0 1740n 0 1740.08n {vdd} 1755n {vdd} 1755.08n 0 1770n 0
+ 1770.08n {vdd} 1785n {vdd} 1785.08n 0 1800n 0 1800.08n {vdd} 1815n {vdd}
+ 1815.08n 0 1830n 0 1830.08n {vdd} 1845n {vdd} 1845.08n 0 1860n 0
+ 1860.08n {vdd} 1875n {vdd} 1875.08n 0 1890n 0 1890.08n {vdd} 1905n {vdd}
+ 1905.08n 0 1920n 0 1920.08n {vdd} 1935n {vdd} 1935.08n 0 1950n 0
+ 1950.08n {vdd} 1965n {vdd} 1965.08n 0 1980n 0 1980.08n {vdd} 1995n {vdd}
+ 1995.08n 0 2010n 0 2010.08n {vdd} 2025n {vdd} 2025.08n 0 2040n 0
+ 2040.08n {vdd} 2055n {vdd} 2055.08n 0 2070n 0 2070.08n {vdd} 2085n {vdd}
+ 2085.08n 0 2100n 0 2100.08n {vdd} 2115n {vdd} 2115.08n 0 2130n 0
+ 2130.08n {vdd} 2145n {vdd} 2145.08n 0 2160n 0 2160.08n {vdd} 2175n {vdd}
+ 2175.08n 0 2190n 0 2190.08n {vdd} 2205n {vdd} 2205.08n 0 2220n 0
+ 2220.08n {vdd} 2235n {vdd} 2235.08n 0 2250n 0 2250.08n {vdd} 2265n {vdd}
+ 2265.08n 0 2280n 0 2280.08n {vdd} 2295n {vdd} 2295.08n 0 2310n 0
+ 2310.08n {vdd} 2325n {vdd} 2325.08n 0 2340n 0 2340.08n {vdd} 2355n {vdd}
+ 2355.08n 0 2370n 0 2370.08n {vdd} 2385n {vdd} 2385.08n 0 2400n 0
+ 2400.08n {vdd} 2415n {vdd} 2415.08n 0 2430n 0 2430.08n {vdd} 2445n {vdd}
+ 2445.08n 0 2460n 0 2460.08n {vdd} 2475n {vdd} 2475.08n 0 2490n 0
+ 2490.08n {vdd} 2505n {vdd} 2505.08n 0 2520n 0 2520.08n {vdd} 2535n {vdd}
+ 2535.08n 0 2550n 0 2550.08n {vdd} 2565n {vdd} 2565.08n 0 2580n 0
+ 2580.08n {vdd} 2595n {vdd} 2595.08n 0 2610n 0 2610.08n {vdd} 2625n {vdd}
+ 2625.08n 0 2640n 0 2640.08n {vdd} 2655n {vdd} 2655.08n 0 2670n 0
+ 2670.08n {vdd} 2685n {vdd} 2685.08n 0 2700n 0 2700.08n {vdd} 2715n {vdd}
+ 2715.08n 0 2730n 0 2730.08n {vdd} 2745n {vdd} 2745.08n 0 2760n 0
+ 2760.08n {vdd} 2775n {vdd} 2775.08n 0 2790n 0 2790.08n {vdd} 2805n {vdd}
+ 2805.08n 0 2820n 0 2820.08n {vdd} 2835n {vdd} 2835.08n 0 2850n 0
+ 2850.08n {vdd} 2865n {vdd} 2865.08n 0 2880n 0 2880.08n {vdd} 2895n {vdd}
+ 2895.08n 0 2910n 0 2910.08n {vdd} 2925n {vdd} 2925.08n 0 2940n 0
+ 2940.08n {vdd} 2955n {vdd} 2955.08n 0 2970n 0 2970.08n {vdd} 2985n {vdd}
+ 2985.08n 0 3000n 0 3000.08n {vdd} 3015n {vdd} 3015.08n 0 3030n 0
+ 3030.08n {vdd} 3045n {vdd} 3045.08n 0 3060n 0 3060.08n {vdd} 3075n {vdd}
+ 3075.08n 0 3090n 0 3090.08n {vdd} 3105n {vdd} 3105.08n 0 3120n 0
+ 3120.08n {vdd} 3135n {vdd} 3135.08n 0 3150n 0 3150.08n {vdd} 3165n {vdd}
+ 3165.08n 0 3180n 0 3180.08n {vdd} 3195n {vdd} 3195.08n 0 3210n 0
+ 3210.08n {vdd} 3225n {vdd} 3225.08n 0 3240n 0 3240.08n {vdd} 3255n {vdd}
+ 3255.08n 0 3270n 0 3270.08n {vdd} 3285n {vdd} 3285.08n 0 3300n 0
+ 3300.08n {vdd} 3315n {vdd} 3315.08n 0 3330n 0 3330.08n {vdd} 3345n {vdd}
+ 3345.08n 0 3360n 0 3360.08n {vdd} 3375n {vdd} 3375.08n 0 3390n 0
+ 3390.08n {vdd} 3405n {vdd} 3405.08n 0 3420n 0 3420.08n {vdd} 3435n {vdd}
+ 3435.08n 0 3450n 0 3450.08n {vdd} 3465n {vdd} 3465.08n 0 3480n 0
+ 3480.08n {vdd} 3495n {vdd} 3495.08n 0 3510n 0 3510.08n {vdd} 3525n {vdd}
+ 3525.08n 0 3540n 0 3540.08n {vdd} 3555n {vdd} 3555.08n 0 3570n 0
+ 3570.08n {vdd} 3585n {vdd} 3585.08n 0 3600n 0 3600.08n {vdd} 3615n {vdd}
+ 3615.08n 0 3630n 0 3630.08n {vdd} 3645n {vdd} 3645.08n 0 3660n 0
+ 3660.08n {vdd} 3675n {vdd} 3675.08n 0 3690n 0 3690.08n {vdd} 3705n {vdd}
+ 3705.08n 0 3720n 0 3720.08n {vdd} 3735n {vdd} 3735.08n 0 3750n 0
+ 3750.08n {vdd} 3765n {vdd} 3765.08n 0 3780n 0 3780.08n {vdd} 3795n {vdd}
+ 3795.08n 0 3810n 0 3810.08n {vdd} 3825n {vdd} 3825.08n 0 3840n 0
+ 3840.08n {vdd} 3855n {vdd} 3855.08n 0 3870n 0 3870.08n {vdd} 3885n {vdd}
+ 3885.08n 0 3900n 0 3900.08n {vdd} 3915n {vdd} 3915.08n 0 3930n 0
+ 3930.08n {vdd} 3945n {vdd} 3945.08n 0 3960n 0 3960.08n {vdd} 3975n {vdd}
+ 3975.08n 0 3990n 0 3990.08n {vdd} 4005n {vdd} 4005.08n 0 4020n 0
+ 4020.08n {vdd} 4035n {vdd} 4035.08n 0 4050n 0 4050.08n {vdd} 4065n {vdd}
+ 4065.08n 0 4080n 0 4080.08n {vdd} 4095n {vdd} 4095.08n 0 4110n 0
+ 4110.08n {vdd} 4222n {vdd} 4222.08n 0 4272n 0 4272.08n {vdd} 4372n {vdd}
+ 4372.08n 0 4422n 0 4422.08n {vdd} 4472n {vdd} 4472.08n 0 4522n 0
+ 4522.08n {vdd} 4622n {vdd} 4622.08n 0 )
vc1      c1_src  0  pwl(
+ 0n 0 315n 0 315.08n {vdd} 345n {vdd} 345.08n 0 375n 0
+ 375.08n {vdd} 405n {vdd} 405.08n 0 435n 0 435.08n {vdd} 465n {vdd}
+ 465.08n 0 495n 0 495.08n {vdd} 525n {vdd} 525.08n 0 555n 0
+ 555.08n {vdd} 585n {vdd} 585.08n 0 615n 0 615.08n {vdd} 645n {vdd}
+ 645.08n 0 675n 0 675.08n {vdd} 705n {vdd} 705.08n 0 735n 0
+ 735.08n {vdd} 765n {vdd} 765.08n 0 795n 0 795.08n {vdd} 825n {vdd}
+ 825.08n 0 855n 0 855.08n {vdd} 885n {vdd} 885.08n 0 915n 0
+ 915.08n {vdd} 945n {vdd} 945.08n 0 975n 0 975.08n {vdd} 1005n {vdd}
+ 1005.08n 0 1035n 0 1035.08n {vdd} 1065n {vdd} 1065.08n 0 1095n 0
+ 1095.08n {vdd} 1125n {vdd} 1125.08n 0 1155n 0 1155.08n {vdd} 1185n {vdd}
+ 1185.08n 0 1215n 0 1215.08n {vdd} 1245n {vdd} 1245.08n 0 1275n 0
+ 1275.08n {vdd} 1305n {vdd} 1305.08n 0 1335n 0 1335.08n {vdd} 1365n {vdd}
+ 1365.08n 0 1395n 0 1395.08n {vdd} 1425n {vdd} 1425.08n 0 1455n 0
+ 1455.08n {vdd} 1485n {vdd} 1485.08n 0 1515n 0 1515.08n {vdd} 1545n {vdd}
+ 1545.08n 0 1575n 0 1575.08n {vdd} 1605n {vdd} 1605.08n 0 1635n 0
+ 1635.08n {vdd} 1665n {vdd} 1665.08n 0 1695n 0 1695.08n {vdd} 1725n {vdd}
+ 1725.08n 0 1755n 0 1755.08n {vdd} 1785n {vdd} 1785.08n 0 1815n 0
+ 1815.08n {vdd} 1845n {vdd} 1845.08n 0 1875n 0 1875.08n {vdd} 1905n {vdd}
+ 1905.08n 0 1935n 0 1935.08n {vdd} 1965n {vdd} 1965.08n 0 1995n 0
+ 1995.08n {vdd} 2025n {vdd} 2025.08n 0 2055n 0 2055.08n {vdd} 2085n {vdd}
+ 2085.08n 0 2115n 0 2115.08n {vdd} 2145n {vdd} 2145.08n 0 2175n 0
+ 2175.08n {vdd} 2205n {vdd} 2205.08n 0 2235n 0 2235.08n {vdd} 2265n {vdd}
+ 2265.08n 0 2295n 0 2295.08n {vdd} 2325n {vdd} 2325.08n 0 2355n 0
+ 2355.08n {vdd} 2385n {vdd} 2385.08n 0 2415n 0 2415.08n {vdd} 2445n {vdd}
+ 2445.08n 0 2475n 0 2475.08n {vdd} 2505n {vdd} 2505.08n 0 2535n 0
+ 2535.08n {vdd} 2565n {vdd} 2565.08n 0 2595n 0 2595.08n {vdd} 2625n {vdd}
+ 2625.08n 0 2655n 0 2655.08n {vdd} 2685n {vdd} 2685.08n 0 2715n 0
+ 2715.08n {vdd} 2745n {vdd} 2745.08n 0 2775n 0 2775.08n {vdd} 2805n {vdd}
+ 2805.08n 0 2835n 0 2835.08n {vdd} 2865n {vdd} 2865.08n 0 2895n 0
+ 2895.08n {vdd} 2925n {vdd} 2925.08n 0 2955n 0 2955.08n {vdd} 2985n {vdd}
+ 2985.08n 0 3015n 0 3015.08n {vdd} 3045n {vdd} 3045.08n 0 3075n 0
+ 3075.08n {vdd} 3105n {vdd} 3105.08n 0 3135n 0 3135.08n {vdd} 3165n {vdd}
+ 3165.08n 0 3195n 0 3195.08n {vdd} 3225n {vdd} 3225.08n 0 3255n 0
+ 3255.08n {vdd} 3285n {vdd} 3285.08n 0 3315n 0 3315.08n {vdd} 3345n {vdd}
+ 3345.08n 0 3375n 0 3375.08n {vdd} 3405n {vdd} 3405.08n 0 3435n 0
+ 3435.08n {vdd} 3465n {vdd} 3465.08n 0 3495n 0 3495.08n {vdd} 3525n {vdd}
+ 3525.08n 0 3555n 0 3555.08n {vdd} 3585n {vdd} 3585.08n 0 3615n 0
+ 3615.08n {vdd} 3645n {vdd} 3645.08n 0 3675n 0 3675.08n {vdd} 3705n {vdd}
+ 3705.08n 0 3735n 0 3735.08n {vdd} 3765n {vdd} 3765.08n 0 3795n 0
+ 3795.08n {vdd} 3825n {vdd} 3825.08n 0 3855n 0 3855.08n {vdd} 3885n {vdd}
+ 3885.08n 0 3915n 0 3915.08n {vdd} 3945n {vdd} 3945.08n 0 3975n 0
+ 3975.08n {vdd} 4005n {vdd} 4005.08n 0 4035n 0 4035.08n {vdd} 4065n {vdd}
+ 4065.08n 0 4095n 0 4095.08n {vdd} 4222n {vdd} 4222.08n 0 4272n 0
+ 4272.08n {vdd} 4372n {vdd} 4372.08n 0 4422n 0 4422.08n {vdd} 4472n {vdd}
+ 4472.08n 0 4522n 0 4522.08n {vdd} 4622n {vdd} 4622.08n 0 )
vc2      c2_src  0  pwl(
+ 0n 0 345n 0 345.08n {vdd} 405n {vdd} 405.08n 0 465n 0
+ 465.08n {vdd} 525n {vdd} 525.08n 0 585n 0 585.08n {vdd} 645n {vdd}
+ 645.08n 0 705n 0 705.08n {vdd} 765n {vdd} 765.08n 0 825n 0
+ 825.08n {vdd} 885n {vdd} 885.08n 0 945n 0 945.08n {vdd} 1005n {vdd}
+ 1005.08n 0 1065n 0 1065.08n {vdd} 1125n {vdd} 1125.08n 0 1185n 0
+ 1185.08n {vdd} 1245n {vdd} 1245.08n 0 1305n 0 1305.08n {vdd} 1365n {vdd}
+ 1365.08n 0 1425n 0 1425.08n {vdd} 1485n {vdd} 1485.08n 0 1545n 0
+ 1545.08n {vdd} 1605n {vdd} 1605.08n 0 1665n 0 1665.08n {vdd} 1725n {vdd}
+ 1725.08n 0 1785n 0 1785.08n {vdd} 1845n {vdd} 1845.08n 0 1905n 0
+ 1905.08n {vdd} 1965n {vdd} 1965.08n 0 2025n 0 2025.08n {vdd} 2085n {vdd}
+ 2085.08n 0 2145n 0 2145.08n {vdd} 2205n {vdd} 2205.08n 0 2265n 0
+ 2265.08n {vdd} 2325n {vdd} 2325.08n 0 2385n 0 2385.08n {vdd} 2445n {vdd}
+ 2445.08n 0 2505n 0 2505.08n {vdd} 2565n {vdd} 2565.08n 0 2625n 0
+ 2625.08n {vdd} 2685n {vdd} 2685.08n 0 2745n 0 2745.08n {vdd} 2805n {vdd}
+ 2805.08n 0 2865n 0 2865.08n {vdd} 2925n {vdd} 2925.08n 0 2985n 0
+ 2985.08n {vdd} 3045n {vdd} 3045.08n 0 3105n 0 3105.08n {vdd} 3165n {vdd}
+ 3165.08n 0 3225n 0 3225.08n {vdd} 3285n {vdd} 3285.08n 0 3345n 0
+ 3345.08n {vdd} 3405n {vdd} 3405.08n 0 3465n 0 3465.08n {vdd} 3525n {vdd}
+ 3525.08n 0 3585n 0 3585.08n {vdd} 3645n {vdd} 3645.08n 0 3705n 0
+ 3705.08n {vdd} 3765n {vdd} 3765.08n 0 3825n 0 3825.08n {vdd} 3885n {vdd}
+ 3885.08n 0 3945n 0 3945.08n {vdd} 4005n {vdd} 4005.08n 0 4065n 0
+ 4065.08n {vdd} 4222n {vdd} 4222.08n 0 4272n 0 4272.08n {vdd} 4372n {vdd}
+ 4372.08n 0 4422n 0 4422.08n {vdd} 4472n {vdd} 4472.08n 0 4522n 0
+ 4522.08n {vdd} 4622n {vdd} 4622.08n 0 )
vc3      c3_src  0  pwl(
+ 0n 0 405n 0 405.08n {vdd} 525n {vdd} 525.08n 0 645n 0
+ 645.08n {vdd} 765n {vdd} 765.08n 0 885n 0 885.08n {vdd} 1005n {vdd}
+ 1005.08n 0 1125n 0 1125.08n {vdd} 1245n {vdd} 1245.08n 0 1365n 0
+ 1365.08n {vdd} 1485n {vdd} 1485.08n 0 1605n 0 1605.08n {vdd} 1725n {vdd}
+ 1725.08n 0 1845n 0 1845.08n {vdd} 1965n {vdd} 1965.08n 0 2085n 0
+ 2085.08n {vdd} 2205n {vdd} 2205.08n 0 2325n 0 2325.08n {vdd} 2445n {vdd}
+ 2445.08n 0 2565n 0 2565.08n {vdd} 2685n {vdd} 2685.08n 0 2805n 0
+ 2805.08n {vdd} 2925n {vdd} 2925.08n 0 3045n 0 3045.08n {vdd} 3165n {vdd}
+ 3165.08n 0 3285n 0 3285.08n {vdd} 3405n {vdd} 3405.08n 0 3525n 0
+ 3525.08n {vdd} 3645n {vdd} 3645.08n 0 3765n 0 3765.08n {vdd} 3885n {vdd}
+ 3885.08n 0 4005n 0 4005.08n {vdd} 4222n {vdd} 4222.08n 0 4272n 0
+ 4272.08n {vdd} 4372n {vdd} 4372.08n 0 4422n 0 4422.08n {vdd} 4472n {vdd}
+ 4472.08n 0 4522n 0 4522.08n {vdd} 4622n {vdd} 4622.08n 0 )
vc4      c4_src  0  pwl(
+ 0n 0 525n 0 525.08n {vdd} 765n {vdd} 765.08n 0 1005n 0
+ 1005.08n {vdd} 1245n {vdd} 1245.08n 0 1485n 0 1485.08n {vdd} 1725n {vdd}
+ 1725.08n 0 1965n 0 1965.08n {vdd} 2205n {vdd} 2205.08n 0 2445n 0
+ 2445.08n {vdd} 2685n {vdd} 2685.08n 0 2925n 0 2925.08n {vdd} 3165n {vdd}
+ 3165.08n 0 3405n 0 3405.08n {vdd} 3645n {vdd} 3645.08n 0 3885n 0
+ 3885.08n {vdd} 4222n {vdd} 4222.08n 0 4272n 0 4272.08n {vdd} 4372n {vdd}
+ 4372.08n 0 4422n 0 4422.08n {vdd} 4472n {vdd} 4472.08n 0 4522n 0
+ 4522.08n {vdd} 4622n {vdd} 4622.08n 0 )
vc5      c5_src  0  pwl(
+ 0n 0 765n 0 765.08n {vdd} 1245n {vdd} 1245.08n 0 1725n 0
+ 1725.08n {vdd} 2205n {vdd} 2205.08n 0 2685n 0 2685.08n {vdd} 3165n {vdd}
+ 3165.08n 0 3645n 0 3645.08n {vdd} 4172n {vdd} 4172.08n 0 4222n 0
+ 4222.08n {vdd} 4272n {vdd} 4272.08n 0 4322n 0 4322.08n {vdd} 4372n {vdd}
+ 4372.08n 0 4422n 0 4422.08n {vdd} 4472n {vdd} 4472.08n 0 4522n 0
+ 4522.08n {vdd} 4622n {vdd} 4622.08n 0 )
vc6      c6_src  0  pwl(
+ 0n 0 1245n 0 1245.08n {vdd} 2205n {vdd} 2205.08n 0 3165n 0
+ 3165.08n {vdd} 4172n {vdd} 4172.08n 0 4372n 0 4372.08n {vdd} 4472n {vdd}
+ 4472.08n 0 4522n 0 4522.08n {vdd} 4572n {vdd} 4572.08n 0 4622n 0
+ 4622.08n {vdd} 4672n {vdd} 4672.08n 0 )
vc7      c7_src  0  pwl(
+ 0n 0 2205n 0 2205.08n {vdd} 4172n {vdd} 4172.08n 0 4472n 0
+ 4472.08n {vdd} 4522n {vdd} 4522.08n 0 4572n 0 4572.08n {vdd} )
rc0      c0_src   c0  1.5k
rc1      c1_src   c1  1.5k
rc2      c2_src   c2  1.5k
rc3      c3_src   c3  1.5k
rc4      c4_src   c4  1.5k
rc5      c5_src   c5  1.5k
rc6      c6_src   c6  1.5k
rc7      c7_src   c7  1.5k

* ----------------------------------------------------------------------------
* Corrector and its loads
* ----------------------------------------------------------------------------

* zero-volt source reads the corrector's own current
vcor     vdd      vdd_cor  0
xcor     vdd_cor 0 vbn vbp fast c7 c6 c5 c4 c3 c2 c1 c0 out  corrector

* sampler on a 20 MHz clock
vslow    slow_src 0  pulse(0 {vdd} 20n 100p 100p 25n 50n)
rslow    slow_src slow_in  1k
xslow1   slow_in  0 0 vdd vdd slow_n  sky130_fd_sc_hd__inv_2
xslow2   slow_n   0 0 vdd vdd slow    sky130_fd_sc_hd__inv_2
xsam     vdd 0 out slow q            sampler
xq       q        0 0 vdd vdd q_l    sky130_fd_sc_hd__inv_2

* monitor input, OPEN and DONE held low
rclose   0        closed  1k
xsplit   vdd 0 out closed closed phase_h phase_l  splitter
cph      phase_h  0  3f
cpl      phase_l  0  3f
cwire    out      0  8f

.save v(out) v(fast) i(vcor)
.tran 25p {supply+150n}

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* Each duty is taken at VDD/2 over one period of OUT, the first rising edge at
* least 4 ns after the code edge. A failed measurement gives a failing figure.
.control
run
meas tran top max v(out) from=100n to=300n > /dev/null
let half = top/2
let start = 300n
let hold = 15n
let first = 4172n
let supply = 4672n
let duty = vector(256)
let bad = 0

* code sweep
let k = 0
while k < 256
  if k = 0
    let t0 = start - 20n
  else
    let t0 = start + (k-1)*hold + 4n
  end
  let tend = t0 - 4n + hold
  let r0 = -1
  let r1 = -1
  let f0 = -1
  meas tran r0 when v(out)=half rise=1 from=$&t0 > /dev/null
  meas tran r1 when v(out)=half rise=2 from=$&t0 > /dev/null
  meas tran f0 when v(out)=half fall=1 from=$&r0 > /dev/null
  if (r0 < t0 - 1p) or (r1 > tend) or (f0 < r0) or (f0 > r1)
    let bad = bad + 1
    let duty[k] = 0
    echo "unmeasured code $&k: r0 $&r0 r1 $&r1 f0 $&f0 t0 $&t0"
  else
    let duty[k] = 100*(f0 - r0)/(r1 - r0)
  end
  let k = k + 1
end

let step = duty[1,255] - duty[0,254]
let duty_min_pct = duty[0]
let duty_max_pct = duty[255]
let step_max_pct = vecmax(abs(step))
let nonmonotonic = 255*mean(step lt 0)
let k = 0
while k < 255
  if abs(step[k]) > 0.12
    let kk = k + 1
    let sv = step[k]
    echo "large step to code $&kk: $&sv"
  end
  let k = k + 1
end
if bad > 0
  let duty_min_pct = 100
  let duty_max_pct = 0
  let step_max_pct = 100
  let nonmonotonic = 255
end

* supply step at code 128
let dsup = vector(3)
let dfast = vector(3)
let j = 0
while j < 3
  let ts = supply + 20n + j*50n
  let a0 = -1
  let a1 = -1
  let a2 = -1
  let b0 = -1
  let b1 = -1
  meas tran a0 when v(out)=half rise=1 from=$&ts > /dev/null
  meas tran a1 when v(out)=half rise=2 from=$&ts > /dev/null
  meas tran a2 when v(out)=half rise=3 from=$&ts > /dev/null
  meas tran b0 when v(out)=half fall=1 from=$&a0 > /dev/null
  meas tran b1 when v(out)=half fall=2 from=$&a0 > /dev/null
  if (a0 > ts) and (a2 < ts + 30n) and (b0 > a0) and (b1 > a1)
    let dsup[j] = 100*((b0 - a0) + (b1 - a1))/(a2 - a0)
  else
    let dsup[j] = -100
  end
  let g0 = -1
  let g1 = -1
  let h0 = -1
  meas tran g0 when v(fast)=half rise=1 from=$&ts > /dev/null
  meas tran g1 when v(fast)=half rise=3 from=$&ts > /dev/null
  meas tran h0 when v(fast)=half fall=1 from=$&g0 > /dev/null
  meas tran h1 when v(fast)=half fall=2 from=$&g0 > /dev/null
  let dfast[j] = 100*(h0 - g0 + h1 - g0 - (g1 - g0)/2)/(g1 - g0)
  let j = j + 1
end
let supply_sens_pct_per_100mv = abs(dsup[1] - dsup[2])
if (dsup[1] < 0) or (dsup[2] < 0)
  let supply_sens_pct_per_100mv = 99
end
let duty_mid_pct = dsup[0]
let input_sens_pct_per_100mv = abs(dfast[1] - dfast[2])

* ring frequency, and the corrector's power at code 128
let tq = supply + 30n
let fr0 = -1
let fr1 = -1
meas tran fr0 when v(fast)=half rise=1 from=$&supply > /dev/null
meas tran fr1 when v(fast)=half rise=5 from=$&supply > /dev/null
let fast_mhz = 4/(fr1 - fr0)/1e6
meas tran i_cor avg i(vcor) from=$&supply to=$&tq > /dev/null
let corrector_uw = i_cor*top*1e6

echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
echo "duty_mid_pct = $&duty_mid_pct"
echo "step_max_pct = $&step_max_pct"
echo "nonmonotonic = $&nonmonotonic"
echo "supply_sens_pct_per_100mv = $&supply_sens_pct_per_100mv"
echo "input_sens_pct_per_100mv = $&input_sens_pct_per_100mv"
echo "fast_mhz = $&fast_mhz"
echo "corrector_uw = $&corrector_uw"
.endc

.end
