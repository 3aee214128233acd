# Transient tolerance

The table below was written by tools/compare_runs.py and is kept as it printed it. It compares every
figure that fullscale, pam4, linearity and startup printed at reltol 1e-4 and at 1e-3, at tt, ss_cold and
ff_hot, mismatch sample 1 and the nominal runs, on the merged output_core with the other blocks from
their schematics (design notes, "Transient tolerance"). Each set of runs came from
`signoff sim CONFIG BENCH --corner CORNER --samples 2 -j 2`, with signoff/pailine.toml for 1e-4 and a
copy of it with `reltol=1e-3` for 1e-3, on the circuits of commit 0a37668 and before linearity and
startup set reltol 1e-3 in their own decks, and the table from
`tools/compare_runs.py REFERENCE COMPARED signoff/pailine.limits.toml signoff/pailine.toml --names
"reltol 1e-4,reltol 1e-3" --points tt,ss_cold,ff_hot,tt_sample_1,ss_cold_sample_1,ff_hot_sample_1`.
The margin is the 1e-4 figure's distance from the tightest limit of the rows on it, negative where it
misses, and figures with no row have none.

| Bench | Run | Figure | reltol 1e-4 | reltol 1e-3 | Change | Margin | Share of margin |
|---|---|---|---|---|---|---|---|
| fullscale | ff_hot | bias_vbn_v | 0.959772 | 0.959772 | +0 |  |  |
| fullscale | ff_hot | bias_vtail_v | 0.561629 | 0.561629 | +0 |  |  |
| fullscale | ff_hot | bias_vcg_v | 1.32016 | 1.32016 | +0 |  |  |
| fullscale | ff_hot | bias_vcas_v | 2.84406 | 2.84406 | +0 |  |  |
| fullscale | ff_hot | power_mw | 518.355 | 518.36 | +0.005198 | 231.6 | 0.00% |
| fullscale | ff_hot | vce_max_v | 1.38879 | 1.38776 | -0.001034 | 0.2112 | 0.49% |
| fullscale | ff_hot | retimer_vce_min_v | 0.524891 | 0.524808 | -8.303e-05 | 0.02489 | 0.33% |
| fullscale | ff_hot | lv_vds_max_v | 1.16319 | 1.16298 | -0.0002103 | 0.03681 | 0.57% |
| fullscale | ff_hot | lv_vdg_max_v | 0.665659 | 0.666164 | +0.0005056 | 0.6543 | 0.08% |
| fullscale | ff_hot | swing_vppd | 1.81581 | 1.81572 | -9e-05 | 0.2158 | 0.04% |
| fullscale | ff_hot | swing_first_vppd | 1.81581 | 1.81572 | -9e-05 |  |  |
| fullscale | ff_hot | swing_second_vppd | 1.82013 | 1.82007 | -6e-05 |  |  |
| fullscale | ff_hot | pair_mismatch_pct | 0.237207 | 0.239422 | +0.002215 | 0.7628 | 0.29% |
| fullscale | ff_hot | latency_ps | 77.75 | 77.75 | +0 |  |  |
| fullscale | ff_hot | fom_gbd | 0.127217 | 0.127202 | -1.5e-05 |  |  |
| fullscale | ff_hot | overshoot_pct | 21.2985 | 21.5425 | +0.244 | -11.3 (missed) | 2.16% |
| fullscale | ff_hot | ripple_mv | 32.6328 | 32.5694 | -0.0634 | -17.63 (missed) | 0.36% |
| fullscale | ff_hot_sample_1 | bias_vbn_v | 0.967241 | 0.967241 | +0 |  |  |
| fullscale | ff_hot_sample_1 | bias_vtail_v | 0.566156 | 0.566156 | +0 |  |  |
| fullscale | ff_hot_sample_1 | bias_vcg_v | 1.34583 | 1.34583 | +0 |  |  |
| fullscale | ff_hot_sample_1 | bias_vcas_v | 2.84373 | 2.84373 | +0 |  |  |
| fullscale | ff_hot_sample_1 | power_mw | 534.046 | 534.052 | +0.006237 | 216 | 0.00% |
| fullscale | ff_hot_sample_1 | vce_max_v | 1.3918 | 1.39014 | -0.001653 | 0.2082 | 0.79% |
| fullscale | ff_hot_sample_1 | retimer_vce_min_v | 0.510286 | 0.51013 | -0.0001564 | 0.01029 | 1.52% |
| fullscale | ff_hot_sample_1 | lv_vds_max_v | 1.16768 | 1.1673 | -0.000381 | 0.03232 | 1.18% |
| fullscale | ff_hot_sample_1 | lv_vdg_max_v | 0.668467 | 0.668949 | +0.0004828 | 0.6515 | 0.07% |
| fullscale | ff_hot_sample_1 | swing_vppd | 1.87551 | 1.87524 | -0.00027 | 0.2755 | 0.10% |
| fullscale | ff_hot_sample_1 | swing_first_vppd | 1.87551 | 1.87524 | -0.00027 |  |  |
| fullscale | ff_hot_sample_1 | swing_second_vppd | 1.87831 | 1.87816 | -0.00015 |  |  |
| fullscale | ff_hot_sample_1 | pair_mismatch_pct | 0.149003 | 0.155466 | +0.006463 | 0.851 | 0.76% |
| fullscale | ff_hot_sample_1 | latency_ps | 77.5 | 77.75 | +0.25 |  |  |
| fullscale | ff_hot_sample_1 | fom_gbd | 0.131732 | 0.131692 | -4e-05 |  |  |
| fullscale | ff_hot_sample_1 | overshoot_pct | 20.4214 | 20.6959 | +0.2745 | -10.42 (missed) | 2.63% |
| fullscale | ff_hot_sample_1 | ripple_mv | 32.9023 | 32.7708 | -0.1315 | -17.9 (missed) | 0.73% |
| fullscale | ss_cold | bias_vbn_v | 1.08285 | 1.08285 | +0 |  |  |
| fullscale | ss_cold | bias_vtail_v | 0.61464 | 0.61464 | +0 |  |  |
| fullscale | ss_cold | bias_vcg_v | 1.48205 | 1.48205 | +0 |  |  |
| fullscale | ss_cold | bias_vcas_v | 2.56354 | 2.56354 | +0 |  |  |
| fullscale | ss_cold | power_mw | 425.55 | 425.564 | +0.01473 | 324.5 | 0.00% |
| fullscale | ss_cold | vce_max_v | 1.4432 | 1.44215 | -0.001054 | 0.1568 | 0.67% |
| fullscale | ss_cold | retimer_vce_min_v | 0.60212 | 0.602096 | -2.401e-05 | 0.1021 | 0.02% |
| fullscale | ss_cold | lv_vds_max_v | 1.08035 | 1.0798 | -0.0005538 | 0.1196 | 0.46% |
| fullscale | ss_cold | lv_vdg_max_v | 0.469897 | 0.470292 | +0.0003951 | 0.8501 | 0.05% |
| fullscale | ss_cold | swing_vppd | 1.78724 | 1.78708 | -0.00016 | 0.1872 | 0.09% |
| fullscale | ss_cold | swing_first_vppd | 1.78724 | 1.78708 | -0.00016 |  |  |
| fullscale | ss_cold | swing_second_vppd | 1.79086 | 1.7908 | -6e-05 |  |  |
| fullscale | ss_cold | pair_mismatch_pct | 0.202724 | 0.208085 | +0.005361 | 0.7973 | 0.67% |
| fullscale | ss_cold | latency_ps | 88.25 | 88.25 | +0 |  |  |
| fullscale | ss_cold | fom_gbd | 0.150122 | 0.15009 | -3.2e-05 |  |  |
| fullscale | ss_cold | overshoot_pct | 13.9273 | 14.0821 | +0.1548 | -3.927 (missed) | 3.94% |
| fullscale | ss_cold | ripple_mv | 29.298 | 29.2586 | -0.0394 | -14.3 (missed) | 0.28% |
| fullscale | ss_cold_sample_1 | bias_vbn_v | 1.08967 | 1.08967 | +0 |  |  |
| fullscale | ss_cold_sample_1 | bias_vtail_v | 0.618675 | 0.618675 | +0 |  |  |
| fullscale | ss_cold_sample_1 | bias_vcg_v | 1.50522 | 1.50522 | +0 |  |  |
| fullscale | ss_cold_sample_1 | bias_vcas_v | 2.56294 | 2.56294 | +0 |  |  |
| fullscale | ss_cold_sample_1 | power_mw | 438.899 | 438.913 | +0.01411 | 311.1 | 0.00% |
| fullscale | ss_cold_sample_1 | vce_max_v | 1.44224 | 1.4411 | -0.001137 | 0.1578 | 0.72% |
| fullscale | ss_cold_sample_1 | retimer_vce_min_v | 0.588216 | 0.588119 | -9.694e-05 | 0.08822 | 0.11% |
| fullscale | ss_cold_sample_1 | lv_vds_max_v | 1.08353 | 1.08294 | -0.0005958 | 0.1165 | 0.51% |
| fullscale | ss_cold_sample_1 | lv_vdg_max_v | 0.471443 | 0.471833 | +0.00039 | 0.8486 | 0.05% |
| fullscale | ss_cold_sample_1 | swing_vppd | 1.84211 | 1.84192 | -0.00019 | 0.2421 | 0.08% |
| fullscale | ss_cold_sample_1 | swing_first_vppd | 1.84211 | 1.84192 | -0.00019 |  |  |
| fullscale | ss_cold_sample_1 | swing_second_vppd | 1.84495 | 1.84486 | -9e-05 |  |  |
| fullscale | ss_cold_sample_1 | pair_mismatch_pct | 0.154056 | 0.159691 | +0.005635 | 0.8459 | 0.67% |
| fullscale | ss_cold_sample_1 | latency_ps | 88.25 | 88.25 | +0 |  |  |
| fullscale | ss_cold_sample_1 | fom_gbd | 0.15463 | 0.154594 | -3.6e-05 |  |  |
| fullscale | ss_cold_sample_1 | overshoot_pct | 13.9465 | 14.1125 | +0.166 | -3.947 (missed) | 4.21% |
| fullscale | ss_cold_sample_1 | ripple_mv | 32.26 | 32.1868 | -0.0732 | -17.26 (missed) | 0.42% |
| fullscale | tt | bias_vbn_v | 1.01872 | 1.01872 | +0 |  |  |
| fullscale | tt | bias_vtail_v | 0.580031 | 0.580031 | +0 |  |  |
| fullscale | tt | bias_vcg_v | 1.40148 | 1.40148 | +0 |  |  |
| fullscale | tt | bias_vcas_v | 2.70509 | 2.70509 | +0 |  |  |
| fullscale | tt | power_mw | 469.504 | 469.517 | +0.01287 | 280.5 | 0.00% |
| fullscale | tt | vce_max_v | 1.43194 | 1.43114 | -0.0007977 | 0.1681 | 0.47% |
| fullscale | tt | retimer_vce_min_v | 0.57624 | 0.576177 | -6.274e-05 | 0.07624 | 0.08% |
| fullscale | tt | lv_vds_max_v | 1.11515 | 1.11493 | -0.0002142 | 0.08485 | 0.25% |
| fullscale | tt | lv_vdg_max_v | 0.555863 | 0.556298 | +0.0004352 | 0.7641 | 0.06% |
| fullscale | tt | swing_vppd | 1.81369 | 1.81355 | -0.00014 | 0.2137 | 0.07% |
| fullscale | tt | swing_first_vppd | 1.81369 | 1.81355 | -0.00014 |  |  |
| fullscale | tt | swing_second_vppd | 1.81639 | 1.81632 | -7e-05 |  |  |
| fullscale | tt | pair_mismatch_pct | 0.148587 | 0.152645 | +0.004058 | 0.8514 | 0.48% |
| fullscale | tt | latency_ps | 82.5 | 82.5 | +0 |  |  |
| fullscale | tt | fom_gbd | 0.140126 | 0.1401 | -2.6e-05 |  |  |
| fullscale | tt | overshoot_pct | 18.1879 | 18.3554 | +0.1675 | -8.188 (missed) | 2.05% |
| fullscale | tt | ripple_mv | 29.212 | 29.0494 | -0.1626 | -14.21 (missed) | 1.14% |
| fullscale | tt_sample_1 | bias_vbn_v | 1.02584 | 1.02584 | +0 |  |  |
| fullscale | tt_sample_1 | bias_vtail_v | 0.584622 | 0.584622 | +0 |  |  |
| fullscale | tt_sample_1 | bias_vcg_v | 1.42641 | 1.42641 | +0 |  |  |
| fullscale | tt_sample_1 | bias_vcas_v | 2.70464 | 2.70464 | +0 |  |  |
| fullscale | tt_sample_1 | power_mw | 484.616 | 484.628 | +0.01221 | 265.4 | 0.00% |
| fullscale | tt_sample_1 | vce_max_v | 1.43321 | 1.4314 | -0.00181 | 0.1668 | 1.09% |
| fullscale | tt_sample_1 | retimer_vce_min_v | 0.561876 | 0.561787 | -8.891e-05 | 0.06188 | 0.14% |
| fullscale | tt_sample_1 | lv_vds_max_v | 1.1192 | 1.11905 | -0.0001456 | 0.0808 | 0.18% |
| fullscale | tt_sample_1 | lv_vdg_max_v | 0.557959 | 0.558412 | +0.0004536 | 0.762 | 0.06% |
| fullscale | tt_sample_1 | swing_vppd | 1.87449 | 1.87434 | -0.00015 | 0.2745 | 0.05% |
| fullscale | tt_sample_1 | swing_first_vppd | 1.87449 | 1.87434 | -0.00015 |  |  |
| fullscale | tt_sample_1 | swing_second_vppd | 1.87641 | 1.87634 | -7e-05 |  |  |
| fullscale | tt_sample_1 | pair_mismatch_pct | 0.102719 | 0.106636 | +0.003917 | 0.8973 | 0.44% |
| fullscale | tt_sample_1 | latency_ps | 82.5 | 82.5 | +0 |  |  |
| fullscale | tt_sample_1 | fom_gbd | 0.14501 | 0.144984 | -2.6e-05 |  |  |
| fullscale | tt_sample_1 | overshoot_pct | 17.6275 | 17.8303 | +0.2028 | -7.628 (missed) | 2.66% |
| fullscale | tt_sample_1 | ripple_mv | 31.5059 | 31.3088 | -0.1971 | -16.51 (missed) | 1.19% |
| linearity | ff_hot_sample_1 | bias_vbn_v | 0.967241 | 0.967241 | +0 |  |  |
| linearity | ff_hot_sample_1 | bias_vtail_v | 0.566155 | 0.566155 | -1e-11 |  |  |
| linearity | ff_hot_sample_1 | bias_vcg_v | 1.34583 | 1.34583 | +0 |  |  |
| linearity | ff_hot_sample_1 | bias_vcas_v | 2.84372 | 2.84372 | +0 |  |  |
| linearity | ff_hot_sample_1 | dnl_lsb | 0.0274353 | 0.0274353 | -9.18e-10 | 0.4726 | 0.00% |
| linearity | ff_hot_sample_1 | inl_lsb | 0.0260324 | 0.0260324 | +5.57e-10 | 0.674 | 0.00% |
| linearity | ff_hot_sample_1 | swing_dc_vppd | 1.88369 | 1.88369 | -1e-10 |  |  |
| linearity | ff_hot_sample_1 | supply_static_ma | 78.3955 | 78.3955 | -2e-09 |  |  |
| linearity | ff_hot_sample_1 | cores_ma | 39.1819 | 39.1819 | -2e-09 |  |  |
| linearity | ff_hot_sample_1 | vce_max_v | 1.4006 | 1.4006 | +0 | 0.1994 | 0.00% |
| linearity | ff_hot_sample_1 | vce_followers_v | 1.18273 | 1.18273 | +0 | 0.4173 | 0.00% |
| linearity | ff_hot_sample_1 | vce_steering_v | 1.06787 | 1.06787 | +0 | 0.5321 | 0.00% |
| linearity | ff_hot_sample_1 | vce_cascodes_v | 1.4006 | 1.4006 | +0 | 0.1994 | 0.00% |
| linearity | ff_hot_sample_1 | lv_vds_max_v | 0.342989 | 0.342989 | +0 | 0.977 | 0.00% |
| linearity | ff_hot_sample_1 | lv_vdg_max_v | 0.236354 | 0.236354 | -2e-11 | 1.084 | 0.00% |
| linearity | ss_cold_sample_1 | bias_vbn_v | 1.08967 | 1.08967 | +0 |  |  |
| linearity | ss_cold_sample_1 | bias_vtail_v | 0.618675 | 0.618675 | -1e-11 |  |  |
| linearity | ss_cold_sample_1 | bias_vcg_v | 1.50522 | 1.50522 | +0 |  |  |
| linearity | ss_cold_sample_1 | bias_vcas_v | 2.56292 | 2.56291 | -5.787e-07 |  |  |
| linearity | ss_cold_sample_1 | dnl_lsb | 0.0437854 | 0.0437854 | +2e-11 | 0.4562 | 0.00% |
| linearity | ss_cold_sample_1 | inl_lsb | 0.028902 | 0.028902 | -7.37e-10 | 0.6711 | 0.00% |
| linearity | ss_cold_sample_1 | swing_dc_vppd | 1.85187 | 1.85187 | +1e-10 |  |  |
| linearity | ss_cold_sample_1 | supply_static_ma | 71.0912 | 71.0912 | -1.975e-06 |  |  |
| linearity | ss_cold_sample_1 | cores_ma | 35.7884 | 35.7884 | -1.208e-06 |  |  |
| linearity | ss_cold_sample_1 | vce_max_v | 1.44282 | 1.44282 | +1.9e-09 | 0.1572 | 0.00% |
| linearity | ss_cold_sample_1 | vce_followers_v | 1.29883 | 1.29883 | +0 | 0.3012 | 0.00% |
| linearity | ss_cold_sample_1 | vce_steering_v | 1.27167 | 1.27167 | +7e-10 | 0.3283 | 0.00% |
| linearity | ss_cold_sample_1 | vce_cascodes_v | 1.44282 | 1.44282 | +1.9e-09 | 0.1572 | 0.00% |
| linearity | ss_cold_sample_1 | lv_vds_max_v | 0.368642 | 0.368642 | +0 | 0.9514 | 0.00% |
| linearity | ss_cold_sample_1 | lv_vdg_max_v | 0.263983 | 0.263983 | +1.846e-07 | 1.056 | 0.00% |
| linearity | tt_sample_1 | bias_vbn_v | 1.02584 | 1.02584 | +0 |  |  |
| linearity | tt_sample_1 | bias_vtail_v | 0.584622 | 0.584622 | +0 |  |  |
| linearity | tt_sample_1 | bias_vcg_v | 1.42641 | 1.42641 | +0 |  |  |
| linearity | tt_sample_1 | bias_vcas_v | 2.70462 | 2.70462 | +0 |  |  |
| linearity | tt_sample_1 | dnl_lsb | 0.0339874 | 0.0339874 | +1.988e-09 | 0.466 | 0.00% |
| linearity | tt_sample_1 | inl_lsb | 0.0240287 | 0.0240287 | -5.635e-08 | 0.676 | 0.00% |
| linearity | tt_sample_1 | swing_dc_vppd | 1.88095 | 1.88095 | +4e-09 |  |  |
| linearity | tt_sample_1 | supply_static_ma | 74.6784 | 74.6784 | +0 |  |  |
| linearity | tt_sample_1 | cores_ma | 37.5726 | 37.5726 | +0 |  |  |
| linearity | tt_sample_1 | vce_max_v | 1.43366 | 1.43366 | +9.9e-09 | 0.1663 | 0.00% |
| linearity | tt_sample_1 | vce_followers_v | 1.25301 | 1.25301 | +0 | 0.347 | 0.00% |
| linearity | tt_sample_1 | vce_steering_v | 1.18307 | 1.18307 | +0 | 0.4169 | 0.00% |
| linearity | tt_sample_1 | vce_cascodes_v | 1.43366 | 1.43366 | +9.9e-09 | 0.1663 | 0.00% |
| linearity | tt_sample_1 | lv_vds_max_v | 0.353324 | 0.353324 | -3e-11 | 0.9667 | 0.00% |
| linearity | tt_sample_1 | lv_vdg_max_v | 0.235823 | 0.235823 | -9.92e-09 | 1.084 | 0.00% |
| pam4 | ff_hot_sample_1 | bias_vbn_v | 0.967241 | 0.967241 | +0 |  |  |
| pam4 | ff_hot_sample_1 | bias_vtail_v | 0.566156 | 0.566156 | +0 |  |  |
| pam4 | ff_hot_sample_1 | bias_vcg_v | 1.34583 | 1.34583 | +0 |  |  |
| pam4 | ff_hot_sample_1 | bias_vcas_v | 2.84373 | 2.84373 | +0 |  |  |
| pam4 | ff_hot_sample_1 | vce_max_v | 1.40416 | 1.40292 | -0.001245 |  |  |
| pam4 | ff_hot_sample_1 | retimer_vce_min_v | 0.510286 | 0.51013 | -0.0001564 |  |  |
| pam4 | ff_hot_sample_1 | lv_vds_max_v | 1.16768 | 1.1673 | -0.000381 |  |  |
| pam4 | ff_hot_sample_1 | lv_vdg_max_v | 0.668467 | 0.668949 | +0.0004828 |  |  |
| pam4 | ff_hot_sample_1 | level0_v | -0.925294 | -0.922094 | +0.0032 |  |  |
| pam4 | ff_hot_sample_1 | level1_v | -0.309951 | -0.30908 | +0.000871 |  |  |
| pam4 | ff_hot_sample_1 | level2_v | 0.310342 | 0.309917 | -0.000425 |  |  |
| pam4 | ff_hot_sample_1 | level3_v | 0.922979 | 0.919448 | -0.003531 |  |  |
| pam4 | ff_hot_sample_1 | rlm | 0.988788 | 0.985936 | -0.002852 | 0.01879 | 15.18% |
| pam4 | ff_hot_sample_1 | symbol_errors | 0 | 0 | +0 | 0 |  |
| pam4 | ff_hot_sample_1 | latency_ps | 77.5 | 77.5 | +0 |  |  |
| pam4 | ss_cold_sample_1 | bias_vbn_v | 1.08967 | 1.08967 | +0 |  |  |
| pam4 | ss_cold_sample_1 | bias_vtail_v | 0.618675 | 0.618675 | +0 |  |  |
| pam4 | ss_cold_sample_1 | bias_vcg_v | 1.50522 | 1.50522 | +0 |  |  |
| pam4 | ss_cold_sample_1 | bias_vcas_v | 2.56294 | 2.56294 | +0 |  |  |
| pam4 | ss_cold_sample_1 | vce_max_v | 1.44466 | 1.44383 | -0.0008293 |  |  |
| pam4 | ss_cold_sample_1 | retimer_vce_min_v | 0.588216 | 0.588119 | -9.694e-05 |  |  |
| pam4 | ss_cold_sample_1 | lv_vds_max_v | 1.08353 | 1.08294 | -0.0005958 |  |  |
| pam4 | ss_cold_sample_1 | lv_vdg_max_v | 0.471443 | 0.471833 | +0.00039 |  |  |
| pam4 | ss_cold_sample_1 | level0_v | -0.927276 | -0.926862 | +0.000414 |  |  |
| pam4 | ss_cold_sample_1 | level1_v | -0.31606 | -0.316633 | -0.000573 |  |  |
| pam4 | ss_cold_sample_1 | level2_v | 0.310561 | 0.310928 | +0.000367 |  |  |
| pam4 | ss_cold_sample_1 | level3_v | 0.925118 | 0.924724 | -0.000394 |  |  |
| pam4 | ss_cold_sample_1 | rlm | 0.979762 | 0.977424 | -0.002338 | 0.009762 | 23.95% |
| pam4 | ss_cold_sample_1 | symbol_errors | 0 | 0 | +0 | 0 |  |
| pam4 | ss_cold_sample_1 | latency_ps | 87.75 | 87.75 | +0 |  |  |
| pam4 | tt_sample_1 | bias_vbn_v | 1.02584 | 1.02584 | +0 |  |  |
| pam4 | tt_sample_1 | bias_vtail_v | 0.584622 | 0.584622 | +0 |  |  |
| pam4 | tt_sample_1 | bias_vcg_v | 1.42641 | 1.42641 | +0 |  |  |
| pam4 | tt_sample_1 | bias_vcas_v | 2.70464 | 2.70464 | +0 |  |  |
| pam4 | tt_sample_1 | vce_max_v | 1.43884 | 1.43772 | -0.001129 |  |  |
| pam4 | tt_sample_1 | retimer_vce_min_v | 0.561876 | 0.561787 | -8.891e-05 |  |  |
| pam4 | tt_sample_1 | lv_vds_max_v | 1.1192 | 1.11905 | -0.0001456 |  |  |
| pam4 | tt_sample_1 | lv_vdg_max_v | 0.557959 | 0.558412 | +0.0004536 |  |  |
| pam4 | tt_sample_1 | level0_v | -0.924071 | -0.92282 | +0.001251 |  |  |
| pam4 | tt_sample_1 | level1_v | -0.305046 | -0.304331 | +0.000715 |  |  |
| pam4 | tt_sample_1 | level2_v | 0.307692 | 0.307455 | -0.000237 |  |  |
| pam4 | tt_sample_1 | level3_v | 0.921443 | 0.920081 | -0.001362 |  |  |
| pam4 | tt_sample_1 | rlm | 0.987471 | 0.986361 | -0.00111 | 0.01747 | 6.35% |
| pam4 | tt_sample_1 | symbol_errors | 0 | 0 | +0 | 0 |  |
| pam4 | tt_sample_1 | latency_ps | 82 | 82.25 | +0.25 |  |  |
| startup | ff_hot | bias_vbn_v | 0.959751 | 0.959751 | +0 |  |  |
| startup | ff_hot | bias_vtail_v | 0.561611 | 0.561611 | +0 |  |  |
| startup | ff_hot | bias_vcg_v | 1.32007 | 1.32007 | +0 |  |  |
| startup | ff_hot | bias_vcas_v | 2.84406 | 2.84406 | +0 |  |  |
| startup | ff_hot | supply_end_ma | 147.87 | 147.87 | +0 |  |  |
| startup | ff_hot | vce_max_v | 1.34558 | 1.34558 | +1.065e-07 | 0.2044 | 0.00% |
| startup | ff_hot | retimer_vce_min_v | 0 | 0 | +0 |  |  |
| startup | ff_hot | lv_vds_max_v | 1.10889 | 1.10889 | +2.8e-09 | 0.2111 | 0.00% |
| startup | ff_hot | lv_vdg_max_v | 0.601772 | 0.601715 | -5.664e-05 | 0.7182 | 0.01% |
| startup | ff_hot_sample_1 | bias_vbn_v | 0.967218 | 0.967218 | +0 |  |  |
| startup | ff_hot_sample_1 | bias_vtail_v | 0.566133 | 0.566133 | +0 |  |  |
| startup | ff_hot_sample_1 | bias_vcg_v | 1.34573 | 1.34573 | +0 |  |  |
| startup | ff_hot_sample_1 | bias_vcas_v | 2.84373 | 2.84373 | +0 |  |  |
| startup | ff_hot_sample_1 | supply_end_ma | 152.328 | 152.328 | +0 |  |  |
| startup | ff_hot_sample_1 | vce_max_v | 1.35135 | 1.35135 | +1.18e-07 | 0.1986 | 0.00% |
| startup | ff_hot_sample_1 | retimer_vce_min_v | -3.53989e-07 | -3.53989e-07 | +0 |  |  |
| startup | ff_hot_sample_1 | lv_vds_max_v | 1.11362 | 1.11362 | +3e-09 | 0.2064 | 0.00% |
| startup | ff_hot_sample_1 | lv_vdg_max_v | 0.606083 | 0.606028 | -5.565e-05 | 0.7139 | 0.01% |
| startup | ss_cold | bias_vbn_v | 1.08282 | 1.08282 | +0 |  |  |
| startup | ss_cold | bias_vtail_v | 0.619889 | 0.619889 | +0 |  |  |
| startup | ss_cold | bias_vcg_v | 1.50474 | 1.50474 | +0 |  |  |
| startup | ss_cold | bias_vcas_v | 2.83441 | 2.83441 | +0 |  |  |
| startup | ss_cold | supply_end_ma | 138.364 | 138.364 | +0 |  |  |
| startup | ss_cold | vce_max_v | 1.53771 | 1.53771 | +1.4e-09 | 0.01229 | 0.00% |
| startup | ss_cold | retimer_vce_min_v | -3.72838e-07 | -3.72838e-07 | +0 |  |  |
| startup | ss_cold | lv_vds_max_v | 1.12773 | 1.12773 | +1.4e-09 | 0.1923 | 0.00% |
| startup | ss_cold | lv_vdg_max_v | 0.581556 | 0.581552 | -3.972e-06 | 0.7384 | 0.00% |
| startup | ss_cold_sample_1 | bias_vbn_v | 1.08964 | 1.08964 | +0 |  |  |
| startup | ss_cold_sample_1 | bias_vtail_v | 0.624032 | 0.624032 | +0 |  |  |
| startup | ss_cold_sample_1 | bias_vcg_v | 1.52881 | 1.52881 | +0 |  |  |
| startup | ss_cold_sample_1 | bias_vcas_v | 2.83377 | 2.83377 | +0 |  |  |
| startup | ss_cold_sample_1 | supply_end_ma | 142.703 | 142.703 | +0 |  |  |
| startup | ss_cold_sample_1 | vce_max_v | 1.54227 | 1.54227 | +3e-10 | 0.00773 | 0.00% |
| startup | ss_cold_sample_1 | retimer_vce_min_v | -8.34504e-07 | -8.34504e-07 | +0 |  |  |
| startup | ss_cold_sample_1 | lv_vds_max_v | 1.13233 | 1.13233 | +1.2e-09 | 0.1877 | 0.00% |
| startup | ss_cold_sample_1 | lv_vdg_max_v | 0.585056 | 0.585049 | -6.613e-06 | 0.7349 | 0.00% |
| startup | tt | bias_vbn_v | 1.01869 | 1.01869 | +0 |  |  |
| startup | tt | bias_vtail_v | 0.582608 | 0.582608 | +0 |  |  |
| startup | tt | bias_vcg_v | 1.41143 | 1.41143 | +0 |  |  |
| startup | tt | bias_vcas_v | 2.8407 | 2.8407 | +0 |  |  |
| startup | tt | supply_end_ma | 142.52 | 142.52 | +0 |  |  |
| startup | tt | vce_max_v | 1.46983 | 1.46983 | +1.14e-08 | 0.08017 | 0.00% |
| startup | tt | retimer_vce_min_v | -2.3907e-07 | -2.3907e-07 | +0 |  |  |
| startup | tt | lv_vds_max_v | 1.11395 | 1.11395 | +1.5e-09 | 0.2061 | 0.00% |
| startup | tt | lv_vdg_max_v | 0.598472 | 0.598461 | -1.142e-05 | 0.7215 | 0.00% |
| startup | tt_sample_1 | bias_vbn_v | 1.02581 | 1.02581 | +0 |  |  |
| startup | tt_sample_1 | bias_vtail_v | 0.587252 | 0.587252 | +0 |  |  |
| startup | tt_sample_1 | bias_vcg_v | 1.43675 | 1.43675 | +0 |  |  |
| startup | tt_sample_1 | bias_vcas_v | 2.84023 | 2.84023 | +0 |  |  |
| startup | tt_sample_1 | supply_end_ma | 147.082 | 147.082 | +0 |  |  |
| startup | tt_sample_1 | vce_max_v | 1.47471 | 1.47471 | +1.168e-07 | 0.07529 | 0.00% |
| startup | tt_sample_1 | retimer_vce_min_v | -7.24553e-07 | -7.24553e-07 | +0 |  |  |
| startup | tt_sample_1 | lv_vds_max_v | 1.11891 | 1.11891 | +1.5e-09 | 0.2011 | 0.00% |
| startup | tt_sample_1 | lv_vdg_max_v | 0.602617 | 0.602606 | -1.045e-05 | 0.7174 | 0.00% |

Largest change: 23.95% of the margin, pam4.rlm at ss_cold_sample_1.
