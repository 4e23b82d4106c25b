# Antenna check of the finished lw_seq in RESULTS_DIR
read_db $::env(RESULTS_DIR)/6_final.odb
check_antennas -report_file $::env(RESULTS_DIR)/6_antennas.rpt
