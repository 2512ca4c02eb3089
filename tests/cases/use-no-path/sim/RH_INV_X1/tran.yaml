# stub spec for arleq case tests: convention only checks that it exists
cell: RH_INV_X1
