* two unequal rppd in parallel with their lengths exchanged
.subckt stage A B VSS
XRA A B VSS rppd b=0 l=6u w=2u
XRB A B VSS rppd b=0 l=4u w=3u
.ends stage
