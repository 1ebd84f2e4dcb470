#pragma once

#include <filesystem>
#include <string>

namespace circuitsettle::spice {

std::string sha256_hex(const std::string& text);
std::string sha256_file(const std::filesystem::path& path);
std::string read_text(const std::filesystem::path& path);
void write_text_atomic(const std::filesystem::path& path, const std::string& text);

}  // namespace circuitsettle::spice
