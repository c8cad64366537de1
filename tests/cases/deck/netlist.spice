* cells under test
.SUBCKT Cell_Under_Test a b
r1 a b 3k
.ENDS Cell_Under_Test
