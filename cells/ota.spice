.subckt ota inp inn outp outn cmctl vbp vbpc vbnc vbn vdda vss
xcore inp inn outp outn cmctl tail foldp foldn topp topn vbp vbpc vbnc vbn vdda vss ota_core

* estimated wire load, for the amplifiers that are not drawn
ctail tail vss 5f
cfoldp foldp vss 5f
cfoldn foldn vss 5f
ctopp topp vss 5f
ctopn topn vss 5f
.ends ota
