.subckt prism_cs CS VSS
* Unit cell cap_mim_m3_1 2.98 x 2.98 um, as in prism_cdac; the MIM top plate (c0) is on CS, away from the substrate
XC CS VSS sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98 m=98 $ 98 Cu: the strap's fringe at the array's edge and the node's junctions and diode add about 2 Cu
.ends prism_cs
