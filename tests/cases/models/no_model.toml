# A models file that holds no [[model]]
comment = "empty"
