* pnp bench case, e1 and e8 exchanged

* Eight plain devices at e1 and one at e8, as if the two emitters were
* exchanged. V(e1) - V(e8) = -(kT/q) ln 8, so the figure must read -200 %.

.model plain_pnp pnp is=1e-16 bf=100 nf=1

.subckt pnp_w3p40_1x8 e1 e8 b c
Q0 c b e1 plain_pnp
Q1 c b e1 plain_pnp
Q2 c b e1 plain_pnp
Q3 c b e1 plain_pnp
Q4 c b e1 plain_pnp
Q5 c b e1 plain_pnp
Q6 c b e1 plain_pnp
Q7 c b e1 plain_pnp
Q8 c b e8 plain_pnp
.ends pnp_w3p40_1x8
