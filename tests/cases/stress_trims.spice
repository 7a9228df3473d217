* port lists of the trimmed neighbours
.subckt refbuf xin en dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 vx refclk ib_ref vdd vss
.ends refbuf
.subckt gm_stage v3 v4 gtrim2 gtrim1 gtrim0 iout ib_gm vdd vss
.ends gm_stage
