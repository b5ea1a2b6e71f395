* Single-pole RC fixture: tau = 1 kohm x 12 fF = 12 ps, its output against a fixed mid level
r1 in out 1k
c1 out 0 12f
vmid mid 0 0
