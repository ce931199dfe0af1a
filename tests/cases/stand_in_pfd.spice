* behavioural pfd, test use only: each output rises with its input and falls when the other input's
* rc-delayed copy (1 kohm, 0.2 pf) crosses half the supply, so in-phase inputs overlap by about 140 ps
.subckt pfd VDD VSS REF FB EN UP UPB DN DNB
rref REF ref_late 1k
cref ref_late VSS 0.2p
rfb FB fb_late 1k
cfb fb_late VSS 0.2p
bup UP VSS v={v(REF,VSS) > 0.9 && v(fb_late,VSS) < 0.9 ? v(VDD,VSS) : 0}
bdn DN VSS v={v(FB,VSS) > 0.9 && v(ref_late,VSS) < 0.9 ? v(VDD,VSS) : 0}
bupb UPB VSS v={v(VDD,VSS) - v(UP,VSS)}
bdnb DNB VSS v={v(VDD,VSS) - v(DN,VSS)}
.ends
