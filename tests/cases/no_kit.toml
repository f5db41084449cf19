drop = ["kit"]
