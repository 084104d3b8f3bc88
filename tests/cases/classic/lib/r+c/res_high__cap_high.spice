.param rc=20
