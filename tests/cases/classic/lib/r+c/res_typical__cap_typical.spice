.param rc=10
