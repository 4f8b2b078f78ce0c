* planted fault: a code model clocks the slicer, which the check cannot read
vdd vdd 0 1.8
aclock [pattern] [clk] clock_source
xslicer cp cn th_p th_n clk q qb vdd 0 slicer
.end
