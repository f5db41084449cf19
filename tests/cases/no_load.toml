drop = ["load"]
