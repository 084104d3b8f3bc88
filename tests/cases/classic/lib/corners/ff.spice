.param process=3
