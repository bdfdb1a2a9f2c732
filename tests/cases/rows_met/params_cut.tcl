# Operating-point figures cut off in the middle
namespace eval preamp {
    variable params [dict create \
        operating_current_na {tt {0 150.0
