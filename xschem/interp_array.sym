v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -20 120 -20 120 600 -120 600 -120 -20 {}
L 4 -120 0 -140 0 {}
L 4 -120 20 -140 20 {}
L 4 -120 60 -140 60 {}
L 4 -120 80 -140 80 {}
L 4 -120 100 -140 100 {}
L 4 -120 120 -140 120 {}
L 4 -120 140 -140 140 {}
L 4 -120 160 -140 160 {}
L 4 -120 180 -140 180 {}
L 4 -120 200 -140 200 {}
L 4 -120 220 -140 220 {}
L 4 -120 240 -140 240 {}
L 4 -120 280 -140 280 {}
L 4 120 0 140 0 {}
L 4 120 20 140 20 {}
L 4 120 40 140 40 {}
L 4 120 60 140 60 {}
L 4 120 80 140 80 {}
L 4 120 100 140 100 {}
L 4 120 120 140 120 {}
L 4 120 140 140 140 {}
L 4 120 160 140 160 {}
L 4 120 180 140 180 {}
L 4 120 200 140 200 {}
L 4 120 220 140 220 {}
L 4 120 240 140 240 {}
L 4 120 260 140 260 {}
L 4 120 280 140 280 {}
L 4 120 300 140 300 {}
L 4 120 320 140 320 {}
L 4 120 340 140 340 {}
L 4 120 360 140 360 {}
L 4 120 380 140 380 {}
L 4 120 400 140 400 {}
L 4 120 420 140 420 {}
L 4 120 440 140 440 {}
L 4 120 460 140 460 {}
L 4 120 480 140 480 {}
L 4 120 500 140 500 {}
L 4 120 520 140 520 {}
L 4 120 540 140 540 {}
L 4 120 560 140 560 {}
L 4 120 580 140 580 {}
L 4 -120 540 -140 540 {}
L 4 -120 580 -140 580 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=INP dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=INN dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=VREFP dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=T1 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=T2 dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=T3 dir=in}
B 5 -142.5 137.5 -137.5 142.5 {name=T4 dir=in}
B 5 -142.5 157.5 -137.5 162.5 {name=T5 dir=in}
B 5 -142.5 177.5 -137.5 182.5 {name=T6 dir=in}
B 5 -142.5 197.5 -137.5 202.5 {name=T7 dir=in}
B 5 -142.5 217.5 -137.5 222.5 {name=T8 dir=in}
B 5 -142.5 237.5 -137.5 242.5 {name=VREFN dir=in}
B 5 -142.5 277.5 -137.5 282.5 {name=VBA dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=OP01 dir=out}
B 5 137.5 17.5 142.5 22.5 {name=OP02 dir=out}
B 5 137.5 37.5 142.5 42.5 {name=OP03 dir=out}
B 5 137.5 57.5 142.5 62.5 {name=OP04 dir=out}
B 5 137.5 77.5 142.5 82.5 {name=OP05 dir=out}
B 5 137.5 97.5 142.5 102.5 {name=OP06 dir=out}
B 5 137.5 117.5 142.5 122.5 {name=OP07 dir=out}
B 5 137.5 137.5 142.5 142.5 {name=OP08 dir=out}
B 5 137.5 157.5 142.5 162.5 {name=OP09 dir=out}
B 5 137.5 177.5 142.5 182.5 {name=OP10 dir=out}
B 5 137.5 197.5 142.5 202.5 {name=OP11 dir=out}
B 5 137.5 217.5 142.5 222.5 {name=OP12 dir=out}
B 5 137.5 237.5 142.5 242.5 {name=OP13 dir=out}
B 5 137.5 257.5 142.5 262.5 {name=OP14 dir=out}
B 5 137.5 277.5 142.5 282.5 {name=OP15 dir=out}
B 5 137.5 297.5 142.5 302.5 {name=ON01 dir=out}
B 5 137.5 317.5 142.5 322.5 {name=ON02 dir=out}
B 5 137.5 337.5 142.5 342.5 {name=ON03 dir=out}
B 5 137.5 357.5 142.5 362.5 {name=ON04 dir=out}
B 5 137.5 377.5 142.5 382.5 {name=ON05 dir=out}
B 5 137.5 397.5 142.5 402.5 {name=ON06 dir=out}
B 5 137.5 417.5 142.5 422.5 {name=ON07 dir=out}
B 5 137.5 437.5 142.5 442.5 {name=ON08 dir=out}
B 5 137.5 457.5 142.5 462.5 {name=ON09 dir=out}
B 5 137.5 477.5 142.5 482.5 {name=ON10 dir=out}
B 5 137.5 497.5 142.5 502.5 {name=ON11 dir=out}
B 5 137.5 517.5 142.5 522.5 {name=ON12 dir=out}
B 5 137.5 537.5 142.5 542.5 {name=ON13 dir=out}
B 5 137.5 557.5 142.5 562.5 {name=ON14 dir=out}
B 5 137.5 577.5 142.5 582.5 {name=ON15 dir=out}
B 5 -142.5 537.5 -137.5 542.5 {name=VDD dir=inout}
B 5 -142.5 577.5 -137.5 582.5 {name=VSS dir=inout}
T {INP} -115 -6 0 0 0.2 0.2 {}
T {INN} -115 14 0 0 0.2 0.2 {}
T {VREFP} -115 54 0 0 0.2 0.2 {}
T {T1} -115 74 0 0 0.2 0.2 {}
T {T2} -115 94 0 0 0.2 0.2 {}
T {T3} -115 114 0 0 0.2 0.2 {}
T {T4} -115 134 0 0 0.2 0.2 {}
T {T5} -115 154 0 0 0.2 0.2 {}
T {T6} -115 174 0 0 0.2 0.2 {}
T {T7} -115 194 0 0 0.2 0.2 {}
T {T8} -115 214 0 0 0.2 0.2 {}
T {VREFN} -115 234 0 0 0.2 0.2 {}
T {VBA} -115 274 0 0 0.2 0.2 {}
T {OP01} 115 -6 0 1 0.2 0.2 {}
T {OP02} 115 14 0 1 0.2 0.2 {}
T {OP03} 115 34 0 1 0.2 0.2 {}
T {OP04} 115 54 0 1 0.2 0.2 {}
T {OP05} 115 74 0 1 0.2 0.2 {}
T {OP06} 115 94 0 1 0.2 0.2 {}
T {OP07} 115 114 0 1 0.2 0.2 {}
T {OP08} 115 134 0 1 0.2 0.2 {}
T {OP09} 115 154 0 1 0.2 0.2 {}
T {OP10} 115 174 0 1 0.2 0.2 {}
T {OP11} 115 194 0 1 0.2 0.2 {}
T {OP12} 115 214 0 1 0.2 0.2 {}
T {OP13} 115 234 0 1 0.2 0.2 {}
T {OP14} 115 254 0 1 0.2 0.2 {}
T {OP15} 115 274 0 1 0.2 0.2 {}
T {ON01} 115 294 0 1 0.2 0.2 {}
T {ON02} 115 314 0 1 0.2 0.2 {}
T {ON03} 115 334 0 1 0.2 0.2 {}
T {ON04} 115 354 0 1 0.2 0.2 {}
T {ON05} 115 374 0 1 0.2 0.2 {}
T {ON06} 115 394 0 1 0.2 0.2 {}
T {ON07} 115 414 0 1 0.2 0.2 {}
T {ON08} 115 434 0 1 0.2 0.2 {}
T {ON09} 115 454 0 1 0.2 0.2 {}
T {ON10} 115 474 0 1 0.2 0.2 {}
T {ON11} 115 494 0 1 0.2 0.2 {}
T {ON12} 115 514 0 1 0.2 0.2 {}
T {ON13} 115 534 0 1 0.2 0.2 {}
T {ON14} 115 554 0 1 0.2 0.2 {}
T {ON15} 115 574 0 1 0.2 0.2 {}
T {VDD} -115 534 0 0 0.2 0.2 {}
T {VSS} -115 574 0 0 0.2 0.2 {}
T {@symname} -60 605 0 0 0.3 0.3 {}
T {@name} -120 -45 0 0 0.3 0.3 {}
