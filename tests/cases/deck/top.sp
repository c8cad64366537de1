Deck composer case: a bench that includes a fixture
.include fixture/inner.sp
vdd vdd 0 1.8
xload vdd 0 kept
xdut vdd 0 cell_under_test
.control
op
.endc
.end
