.param rc=30
