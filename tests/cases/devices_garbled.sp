* deliberate test case: a netlist cut off inside its first instance
+ rppd w=1u l=2u
