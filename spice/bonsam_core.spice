.subckt bonsam_core vdd vss inp inn rop ron rip rin vcm ibw fast
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15
+ smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15

xwrite vdd vss inp inn wbp wbn vcm ibw fast bonsam_wbuf
x0 vdd vss wbp wbn rop ron rip rin vcm wr0 smp0 rd0 bonsam_cell
x1 vdd vss wbp wbn rop ron rip rin vcm wr1 smp1 rd1 bonsam_cell
x2 vdd vss wbp wbn rop ron rip rin vcm wr2 smp2 rd2 bonsam_cell
x3 vdd vss wbp wbn rop ron rip rin vcm wr3 smp3 rd3 bonsam_cell
x4 vdd vss wbp wbn rop ron rip rin vcm wr4 smp4 rd4 bonsam_cell
x5 vdd vss wbp wbn rop ron rip rin vcm wr5 smp5 rd5 bonsam_cell
x6 vdd vss wbp wbn rop ron rip rin vcm wr6 smp6 rd6 bonsam_cell
x7 vdd vss wbp wbn rop ron rip rin vcm wr7 smp7 rd7 bonsam_cell
x8 vdd vss wbp wbn rop ron rip rin vcm wr8 smp8 rd8 bonsam_cell
x9 vdd vss wbp wbn rop ron rip rin vcm wr9 smp9 rd9 bonsam_cell
x10 vdd vss wbp wbn rop ron rip rin vcm wr10 smp10 rd10 bonsam_cell
x11 vdd vss wbp wbn rop ron rip rin vcm wr11 smp11 rd11 bonsam_cell
x12 vdd vss wbp wbn rop ron rip rin vcm wr12 smp12 rd12 bonsam_cell
x13 vdd vss wbp wbn rop ron rip rin vcm wr13 smp13 rd13 bonsam_cell
x14 vdd vss wbp wbn rop ron rip rin vcm wr14 smp14 rd14 bonsam_cell
x15 vdd vss wbp wbn rop ron rip rin vcm wr15 smp15 rd15 bonsam_cell
.ends bonsam_core
