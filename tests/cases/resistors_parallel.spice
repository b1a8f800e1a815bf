* two unequal rppd in parallel, smaller first
.subckt stage A B VSS
XRA A B VSS rppd b=0 l=4u w=2u
XRB A B VSS rppd b=0 l=6u w=3u
.ends stage
