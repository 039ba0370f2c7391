name = "unknown_kind"
kind = "nokind"
