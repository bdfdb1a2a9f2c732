* pnp bench case, area ratio 1:4 at 70 C

* Two plain devices at e1 and eight at e8, run at 70 C. With equal emitter
* currents V(e1) - V(e8) = (kT/q) ln 4, 40.993 mV at 70 C, against 61.490 mV
* for ln 8, so the figure must read 100 (ln 4 / ln 8 - 1) = -33.333 %. A deck
* that took 27 C instead of the run's temperature would read -23.78 %.

.temp 70

.model plain_pnp pnp is=1e-16 bf=100 nf=1

.subckt pnp_w3p40_1x8 e1 e8 b c
Q0 c b e1 plain_pnp
Q1 c b e1 plain_pnp
Q2 c b e8 plain_pnp
Q3 c b e8 plain_pnp
Q4 c b e8 plain_pnp
Q5 c b e8 plain_pnp
Q6 c b e8 plain_pnp
Q7 c b e8 plain_pnp
Q8 c b e8 plain_pnp
Q9 c b e8 plain_pnp
.ends pnp_w3p40_1x8
