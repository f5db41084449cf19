drop = ["foot_table"]
