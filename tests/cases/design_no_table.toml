title = 1
