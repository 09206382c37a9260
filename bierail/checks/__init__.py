# Own checks and benches
