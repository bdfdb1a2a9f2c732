# Operating-point figures for the rows_met tests
namespace eval preamp {
    variable params [dict create \
        operating_current_na {tt {0 150.0 27 147.0 70 143.0} ss_hh {0 130.0 27 128.0 70 125.0} ff_ll {0 180.0 27 175.0 70 165.0}} \
        residual_mv {tt {0 {1.5 17.0 1.8 29.0} 27 {1.5 16.0 1.8 28.0} 70 {1.5 19.0 1.8 27.0}} ss_hh {0 {1.5 20.0 1.8 30.0} 70 {1.5 22.0 1.8 32.0}} ff_ll {0 {1.5 15.0 1.8 24.0} 70 {1.5 14.0 1.8 22.0}}} \
        residual_sigma_mv {tt 30.0 ss_hh 32.0 ff_ll 28.0} \
    ]
}
