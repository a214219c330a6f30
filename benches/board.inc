* SUPPLIES, REFERENCE AND OFF-CHIP NETWORK SHARED BY THE WHOLE-CIRCUIT BENCHES
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
VREF vref14src 0 1.4
RREF vref14src vref14 100
CREF vref14 0 100n
VHOLD pixhold 0 2.0 $ the pixels of the channels that hold

* PADS: BOND WIRE, BOARD RESISTANCE AND 100 NF EACH
LT padt dect 1n
RT dect capt 50m
CT capt 0 100n
LM padm decm 1n
RM decm capm 50m
CM capm 0 100n
LB padb decb 1n
RB decb capb 50m
CB capb 0 100n
