* two unequal rppd in parallel, larger first and ends swapped
.subckt stage A B VSS
XRB B A VSS rppd b=0 l=6u w=3u
XRA B A VSS rppd b=0 l=4u w=2u
.ends stage
