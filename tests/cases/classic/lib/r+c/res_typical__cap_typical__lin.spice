.param rc_lin=1
