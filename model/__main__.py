from .bench import run

run()
