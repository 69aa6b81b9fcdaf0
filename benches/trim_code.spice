* TRIM CODE
* Drives trim[6:0] to vdd levels through the 1 kOhm of every digital input. Code 64 is the
* one that every row of the specification is judged at.
.subckt trim_drive t6 t5 t4 t3 t2 t1 t0 vdd vss code=64
E6 d6 vss vdd vss {floor(code / 64) - 2 * floor(code / 128)}
E5 d5 vss vdd vss {floor(code / 32) - 2 * floor(code / 64)}
E4 d4 vss vdd vss {floor(code / 16) - 2 * floor(code / 32)}
E3 d3 vss vdd vss {floor(code / 8) - 2 * floor(code / 16)}
E2 d2 vss vdd vss {floor(code / 4) - 2 * floor(code / 8)}
E1 d1 vss vdd vss {floor(code / 2) - 2 * floor(code / 4)}
E0 d0 vss vdd vss {code - 2 * floor(code / 2)}
R6 d6 t6 1k
R5 d5 t5 1k
R4 d4 t4 1k
R3 d3 t3 1k
R2 d2 t2 1k
R1 d1 t1 1k
R0 d0 t0 1k
.ends trim_drive
