* port lists of the trimmed neighbours
.subckt bias en ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 itrim4 itrim3 itrim2 itrim1 itrim0 ib_ref ib_gm ib_ring ib_cmp vmid vhi vlo vpark vdd vss
.ends bias
.subckt refbuf xin en dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 vx refclk ib_ref vdd vss
.ends refbuf
.subckt gm_stage v3 v4 gtrim2 gtrim1 gtrim0 iout ib_gm vdd vss
.ends gm_stage
