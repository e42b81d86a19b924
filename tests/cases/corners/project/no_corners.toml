title = "no corners"
