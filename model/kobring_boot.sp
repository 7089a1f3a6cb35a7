* Behavioural start-up timer: the behavioural ring and trim take no filter, so the bypass stays open.
.subckt kobring_boot pd byp bypb vdd vss
rbyp byp vss 1k
rbypb bypb vdd 1k
.ends kobring_boot
