kind = "models"
kit = "sky130"

[[spec]]
name = "model_agreement"
figure = "model.agreement_pct"
min = 0
unit = "% of span"
