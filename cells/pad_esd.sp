* pad_esd: pad and ESD load at each end of the channel

.subckt pad_esd pad vss
* pad, bump and ESD diodes lumped as the plan's 200 fF
Cpad pad vss {200f*cscale}
.ends pad_esd
