* PG pull-up of the next stage: 100 kOhm to a 1.8 V rail, with 10 pF of input and wire
vpgsupply pgsupply 0 1.8
rpg pgsupply pg 100k
cpg pg 0 10p
