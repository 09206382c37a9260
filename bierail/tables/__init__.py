# gm/ID tables
