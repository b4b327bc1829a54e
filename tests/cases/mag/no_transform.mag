magic
tech sky130A
timestamp 1
use sky130_fd_pr__nfet_01v8_lvt_R5FNCK  probe0
timestamp 1
box -42 -104 42 104
<< end >>
