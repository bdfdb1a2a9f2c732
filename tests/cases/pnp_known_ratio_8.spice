* pnp bench case, area ratio 1:8

* Plain pnp devices with IS, BF and NF = 1 only, one at e1 and eight at e8.
* With equal emitter currents V(e1) - V(e8) = (kT/q) ln 8, 53.785 mV at 27 C,
* so the figure must read 0 %.

.model plain_pnp pnp is=1e-16 bf=100 nf=1

.subckt pnp_w3p40_1x8 e1 e8 b c
Q0 c b e1 plain_pnp
Q1 c b e8 plain_pnp
Q2 c b e8 plain_pnp
Q3 c b e8 plain_pnp
Q4 c b e8 plain_pnp
Q5 c b e8 plain_pnp
Q6 c b e8 plain_pnp
Q7 c b e8 plain_pnp
Q8 c b e8 plain_pnp
.ends pnp_w3p40_1x8
