* runner test: the deck promises a figure it never prints
* expect: gain_db
.include dut.spice
V1 a 0 1
X1 a b divider
.control
op
echo the figure is missing
.endc
.end
