# Plots

The committed plots and what draws each.

docs/layout-logic.png (the routed logic, `benches/layout_plot.py` on the flow's 6_final.gds, run by
`benches/flow.py --png`), docs/channel-loss.png (the bench channel), docs/ctle-eye.png, docs/lane-tt.png (`python3
benches/lane_plot.py` on the lane's raw file), docs/model-jtf.png (jitter transfer, three corners, two
modes) and docs/model-bathtub-tt.png (`python3 -m beryl.model.plots`), docs/training-tt.png
(`python3 benches/logic_plot.py`), docs/mismatch-tt.png (the detector's and clock's 30 seeds of CI's run at
2b796bc, `python3 benches/mismatch_plot.py build/signoff/lane/spec --run TEXT`), docs/lanes2-tt.png (the two-lane slice at tt: each lane's
loop control voltage and data phase over the run, `python3 benches/lanes2_plot.py RAW --run TEXT` on the
lanes2 bench's raw file of `signoff sim signoff/lanes2.toml lanes2`, 2026-12-22).

![channel loss](channel-loss.png)

![the CTLE's eye](ctle-eye.png)

![the lane at tt](lane-tt.png)

![the model's bathtub at tt](model-bathtub-tt.png)

![jitter transfer](model-jtf.png)

![training at tt](training-tt.png)

![mismatch at tt](mismatch-tt.png)

![the two-lane slice at tt](lanes2-tt.png)
