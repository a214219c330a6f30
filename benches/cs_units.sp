cs_units: the drawn sampling capacitor in units of the drawn DAC's own unit

* CS and TOP carry 1 V of AC; every bottom plate of the DAC and VSS sit at AC ground on sources of their own
VCS cs 0 dc 0 ac 1
VTOP top 0 dc 0 ac 1
VBIT bits 0 dc 0 ac 0
VVSS vss 0 dc 0 ac 0

XCS cs vss prism_cs
XDAC top bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits vss prism_cdac

.control
ac lin 1 1meg 1meg
let cs_ff = -imag(vcs#branch) * 1e15 / (2 * pi * 1meg)
let unit_ff = imag(vbit#branch) * 1e15 / (2 * pi * 1meg) / 512
let cs_units = cs_ff / unit_ff
echo "cs_ff = $&cs_ff"
echo "unit_ff = $&unit_ff"
echo "cs_units = $&cs_units"
.endc
.end
