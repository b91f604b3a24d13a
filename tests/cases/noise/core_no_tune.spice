* qvco_core with its bias resistors, for the noise tests
.subckt qvco_core ip in qp qn vtail vvar vtune en vdd vss
X20 var_qn vvar vss rppd l=76.7u w=1u
X46 qn cg_in vss rppd l=0.69u w=2u
X206 var_ip vvar vss rppd l=76.7u w=1u
X420 var_qp vvar vss rppd l=76.7u w=1u
X623 var_in vvar vss rppd l=76.7u w=1u
X768 ip var_ip cap_cmim l=28.2u w=28.2u
.ends qvco_core
