.param process=2
