# Figure tables for tests/test_tables.py, on runs written for the test
corners = "tests/cases/tables.limits.toml"

[runs]
dc = "tests/cases/figures_runs/dc/{corner}/run.log"
dc_rc = "tests/cases/figures_runs/dc_rc/{corner}/run.log"
wide = "tests/cases/figures_runs/wide/{corner}_*/*.log"
report = "tests/cases/figures_runs/report/report.json"

[[table]]
document = "DOC"
marker = "pins"
header = ["Pin", "RC, tt", "RC, every corner", "C only, every corner"]
rows = [
  ["rfp, rfn", "{dc_rc.tt.rfp_v,rfn_v:.3f} V", "{dc_rc.*.rfp_v,rfn_v:.3f} V", "{dc.*.rfp_v,rfn_v:.3f} V"],
  ["ibias", "{dc_rc.tt.ibias_v:.3f} V", "{dc_rc.*.ibias_v:.3f} V", "{dc.*.ibias_v:.3f} V"],
  ["Power, RC less C only", "{dc_rc.tt.power_mw - dc.tt.power_mw:+.2f} mW", "{dc_rc.*.power_mw - dc.*.power_mw:+.2f} mW", ""],
]
note = "From the dc runs."

[[table]]
document = "DOC"
marker = "band"
header = ["Figure", "Value"]
rows = [["Upper 3-dB edge", "{wide.tt.bw3_high_hz/1e9:.3f} GHz"], ["Gain, least", "{wide.tt.gain_min_db}"], ["Gain, most", "{wide.tt.gain_max_db}"],
        ["Area", "{report.tt.core_area_um2:,.0f} um^2"]]
