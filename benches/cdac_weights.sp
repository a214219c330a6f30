cdac_weights: capacitance of each bottom plate of the extracted DAC onto TOP, and onto the substrate

* SOURCES
* TOP carries 1 V of AC and every other port sits at AC ground on a source of its own, whose current is then its
* capacitance to TOP. The ring's taps put the substrate on VSS, so a bottom plate driven alone returns the rest of
* its current through VVSS, and through node 0 only from a node left floating.
VTOP top 0 dc 0 ac 1
VB8A b8a 0 dc 0 ac 0
VB8B b8b 0 dc 0 ac 0
VB7A b7a 0 dc 0 ac 0
VB7B b7b 0 dc 0 ac 0
VB6A b6a 0 dc 0 ac 0
VB6B b6b 0 dc 0 ac 0
VB5A b5a 0 dc 0 ac 0
VB5B b5b 0 dc 0 ac 0
VB4A b4a 0 dc 0 ac 0
VB4B b4b 0 dc 0 ac 0
VB3A b3a 0 dc 0 ac 0
VB3B b3b 0 dc 0 ac 0
VB2A b2a 0 dc 0 ac 0
VB2B b2b 0 dc 0 ac 0
VB1A b1a 0 dc 0 ac 0
VB1B b1b 0 dc 0 ac 0
VB0 b0 0 dc 0 ac 0
VBD bd 0 dc 0 ac 0
VVSS vss 0 dc 0 ac 0

XDUT top b8a b8b b7a b7b b6a b6b b5a b5b b4a b4b b3a b3b b2a b2b b1a b1b b0 bd vss prism_cdac

.control
* ONTO TOP
ac lin 1 1meg 1meg
let c_top_ff = -imag(vtop#branch) * 1e15 / (2 * pi * 1meg)
print c_top_ff
foreach net b8a b8b b7a b7b b6a b6b b5a b5b b4a b4b b3a b3b b2a b2b b1a b1b b0 bd
  let c_{$net}_ff = imag(v{$net}#branch) * 1e15 / (2 * pi * 1meg)
  print c_{$net}_ff
end

* ONTO THE SUBSTRATE, EACH BOTTOM PLATE DRIVEN ALONE
* the substrate's share is what VVSS takes and what no source takes (node 0)
alter vtop acmag=0
foreach net b8a b8b b7a b7b b6a b6b b5a b5b b4a b4b b3a b3b b2a b2b b1a b1b b0 bd
  alter v{$net} acmag=1
  ac lin 1 1meg 1meg
  let returned = vtop#branch + vb8a#branch + vb8b#branch + vb7a#branch + vb7b#branch + vb6a#branch + vb6b#branch
  let returned = returned + vb5a#branch + vb5b#branch + vb4a#branch + vb4b#branch + vb3a#branch + vb3b#branch
  let returned = returned + vb2a#branch + vb2b#branch + vb1a#branch + vb1b#branch + vb0#branch + vbd#branch
  let returned = returned + vvss#branch
  let csub_{$net}_ff = (imag(vvss#branch) - imag(returned)) * 1e15 / (2 * pi * 1meg)
  print csub_{$net}_ff
  alter v{$net} acmag=0
end
.endc
.end
