# CI's stress spec as it was when runs/ was characterised (config/ci-stress.toml)
name = "ci-stress"
supply_v = 1.8
temperature_c = 25
horizon_years = 10
dvth_horizon_v = 0.5
ages_of_horizon = [0.5, 1.0]  # CI ages: 0.5 H and H
output_alpha = 0.5
