* Idle tester side

* Tester supply and its control lines held low
vtest test_supply 0 {vdd_test}
rtest test_supply vdd_test 10
vtester tester_low 0 0
rhold tester_low hold 1k
rclear tester_low clear 1k
rload tester_low load_en 1k
cpglv pg_lv 0 2f
