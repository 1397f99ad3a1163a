* supply, reference and bias currents from the bench
vdd vdd 0 {vdd}
vcm_source vcm_source 0 0.9
rvcm vcm_source vcm 10
ibw vdd ibw 50u
ibr vdd ibr 10u
ibt vdd ibt 10u
