# A table with no cell in it
