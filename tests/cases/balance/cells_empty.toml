# An empty cell list
[library]
cells = []
