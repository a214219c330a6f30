.subckt prism_cdac TOP B8A B8B B7A B7B B6A B6B B5A B5B B4A B4B B3A B3B B2A B2B B1A B1B B0 BD VSS

* SPLIT BITS 256 .. 2
* Unit cell cap_mim_m3_1 2.98 x 2.98 um, 19.5 fF; the MIM top plate (c0) is on TOP, away from the substrate
XC8A TOP B8A sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98 m=128 $ half of bit 256
XC8B TOP B8B sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98 m=128 $ half of bit 256
XC7A TOP B7A sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98 m=64 $ half of bit 128
XC7B TOP B7B sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98 m=64 $ half of bit 128
XC6A TOP B6A sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98 m=32 $ half of bit 64
XC6B TOP B6B sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98 m=32 $ half of bit 64
XC5A TOP B5A sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98 m=16 $ half of bit 32
XC5B TOP B5B sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98 m=16 $ half of bit 32
XC4A TOP B4A sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98 m=8 $ half of bit 16
XC4B TOP B4B sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98 m=8 $ half of bit 16
XC3A TOP B3A sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98 m=4 $ half of bit 8
XC3B TOP B3B sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98 m=4 $ half of bit 8
XC2A TOP B2A sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98 m=2 $ half of bit 4
XC2B TOP B2B sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98 m=2 $ half of bit 4
XC1A TOP B1A sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98 m=1 $ half of bit 2
XC1B TOP B1B sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98 m=1 $ half of bit 2

* BIT 1 AND THE TERMINATING UNIT
XC0 TOP B0 sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98 m=1 $ bit 1, whole, three-state
XCD TOP BD sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98 m=1 $ unit 512 on VSS, makes the array 512 Cu
.ends prism_cdac
