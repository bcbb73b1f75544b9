* made-up passive file without wrappers
