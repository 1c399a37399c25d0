# Flow bench test cases

## 1 Recorded reports

flow_sta_slow.log and flow_sta_fast.log were written by flow/corner_sta.tcl, and flow_route_metrics.json by the stock flow's detailed routing, in a run of `signoff sim signoff/dilcpll.toml flow --corner tt` on commit 667a02e. They are copied unchanged. The tests hold them to the figures in the following table.

| File               | Figure                  | Value      |
|--------------------|-------------------------|------------|
| flow_sta_slow.log  | setup, hold slack       | 0.4965 ns, 0.2731 ns |
| flow_sta_fast.log  | setup, hold slack       | 2.8511 ns, 0.1391 ns |
| both corners       | worst setup, worst hold | 0.4965 ns (slow), 0.1391 ns (fast) |
| flow_route_metrics.json with an empty DRC report | route violations | 0 |

## 2 Written cases

The remaining files were written as text. flow_sta_slow_hold_miss.log and flow_sta_fast_setup_miss.log put the worst setup at the fast corner and the worst hold at the slow one, both negative (-0.3125 and -0.0450 ns). flow_route_metrics_two.json is the recorded metrics with the violation count set to 2, and flow_route_drc_two.rpt lists two violations in the layout of the router's DRC report. Each file in the following table must make the bench fail.

| File                             | Fault                                          |
|----------------------------------|------------------------------------------------|
| flow_sta_cut.log                 | slow log cut off before its hold line          |
| flow_sta_garbled.log             | a question mark inside the setup figure        |
| flow_sta_nan.log                 | setup figure nan                               |
| flow_sta_twice.log               | hold line printed twice                        |
| flow_sta_split.log               | setup figure wrapped onto the next line        |
| flow_route_metrics_cut.json      | metrics cut off halfway                        |
| flow_route_metrics_no_count.json | no final violation count                       |
| flow_route_metrics_text.json     | violation count given as a string              |
| flow_route_drc_garbled.rpt       | an error message in place of the DRC report    |

A metrics count that disagrees with the DRC report (0 against two listed, 2 against an empty report) must fail too.
