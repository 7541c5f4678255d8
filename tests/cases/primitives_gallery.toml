# Instances of the primitives gallery, their ports on the gallery cell and the parameters they were drawn for
ground = ["VEE"]

[[instance]]
name = "load_150"
kind = "load_pair"
ports = {P = "LOAD_150_P", N1 = "LOAD_150_N1", N2 = "LOAD_150_N2"}
r_ohm = 150

[[instance]]
name = "load_2k"
kind = "load_pair"
ports = {P = "LOAD_2K_P", N1 = "LOAD_2K_N1", N2 = "LOAD_2K_N2"}
r_ohm = 2000

[[instance]]
name = "tail_nx1"
kind = "tail_source"
ports = {C = "TAIL_NX1_C", B = "TAIL_NX1_B", E = "TAIL_NX1_E"}
nx = 1
re_ohm = 100
current_ma = 2

[[instance]]
name = "tail_nx4"
kind = "tail_source"
ports = {C = "TAIL_NX4_C", B = "TAIL_NX4_B", E = "TAIL_NX4_E"}
nx = 4
re_ohm = 25
current_ma = 8

[[instance]]
name = "follower_nx1"
kind = "emitter_follower"
ports = {C = "FOLLOWER_NX1_C", B = "FOLLOWER_NX1_B", E = "FOLLOWER_NX1_E"}
nx = 1
pulldown_ohm = 1200

[[instance]]
name = "pair_nx1"
kind = "hbt_pair"
ports = {C1 = "PAIR_NX1_C1", C2 = "PAIR_NX1_C2", B1 = "PAIR_NX1_B1", B2 = "PAIR_NX1_B2", E = "PAIR_NX1_E"}
nx = 1

[[instance]]
name = "pair_nx10"
kind = "hbt_pair"
ports = {C1 = "PAIR_NX10_C1", C2 = "PAIR_NX10_C2", B1 = "PAIR_NX10_B1", B2 = "PAIR_NX10_B2", E = "PAIR_NX10_E"}
nx = 10
