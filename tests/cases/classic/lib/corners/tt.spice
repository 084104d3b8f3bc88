.param process=1
