// ---------------------------------------------------------------------------
// cache.cpp  reference replies stored by content hash
// ---------------------------------------------------------------------------
#include "spice/cache.h"

#include "spice/files.h"

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <map>
#include <stdexcept>
#include <string_view>

#include <ngspice/sharedspice.h>

#include "spice/sha256.h"

#ifndef NGSPICE_PACKAGE_VERSION
#error "ngspice/sharedspice.h defines no NGSPICE_PACKAGE_VERSION for the cache keys"
#endif

namespace gadrive::spice {

namespace fs = std::filesystem;

namespace {

const std::string header_token  = "{header}";
const std::string netlist_token = "{netlist}";

// Every field is named and sized, so no two sets of fields hash alike.
void add_field(Sha256& digest, const std::string& name, const std::string& text) {
  digest.update(name + " " + std::to_string(text.size()) + "\n");
  digest.update(text);
  digest.update("\n");
}

void replace_all(std::string& text, const std::string& from, const std::string& to) {
  for (size_t at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
    text.replace(at, from.size(), to);
}

// The longer path goes first, so a path that holds the other stays whole.
std::string deck_with_tokens(const DeckSource& source) {
  std::string deck = source.deck;
  std::pair<std::string, std::string> first  = {source.header, header_token};
  std::pair<std::string, std::string> second = {source.netlist, netlist_token};
  if (first.first.size() < second.first.size()) std::swap(first, second);
  replace_all(deck, first.first, first.second);
  replace_all(deck, second.first, second.second);
  return deck;
}

bool is_error(const json& reply) {
  return reply.is_object() && reply.contains("error");
}

}  // namespace

std::string ngspice_version() {
  static_assert(sizeof(NGSPICE_PACKAGE_VERSION) > 1, "NGSPICE_PACKAGE_VERSION is empty");
  return NGSPICE_PACKAGE_VERSION;
}

// ---------------------------------------------------------------------------
// included files
// ---------------------------------------------------------------------------

// The digest follows what ngspice reads into the circuit. A line whose first
// word begins with .inc, in any case, includes the file that its next word
// names, bare or in quotes. A .lib line that names a file and a section
// calls the lines between that file's own ".lib <section>" line, the name
// in any case, and the next .endl. A .lib line with one word is plain text.
// Calls are followed to any depth, and a file or section that reaches
// itself fails.
//
// A relative path is taken against the folder of the file that holds the
// line. ngspice also tries the current folder first and sourcepath last,
// and takes a .lib line against its library's folder, or the deck's outside
// a library. The key follows none of these, which the kit never needs.
//
// Sections that are never called, and the files that only they include, do
// not change the key. ngspice reads a whole library but copies only the
// called sections into the circuit, so the ss corner can change without
// costing the tt entries. A section is looked for in its library file's
// own lines, not in the files that the library includes.

namespace {

enum class Keyword { none, include, lib, endl };

bool is_blank(char c) {
  return c == ' ' || c == '\t' || c == '\r' || c == '\v' || c == '\f';
}

bool same_name(std::string_view a, std::string_view b) {
  return a.size() == b.size() &&
         std::equal(a.begin(), a.end(), b.begin(), [](char x, char y) {
           return std::tolower(static_cast<unsigned char>(x)) ==
                  std::tolower(static_cast<unsigned char>(y));
         });
}

// ngspice tests a prefix, so .include, .inc and .incl all include
Keyword keyword_of(std::string_view line) {
  const size_t at = line.find_first_not_of(" \t");
  if (at == std::string_view::npos || line[at] != '.') return Keyword::none;
  const std::string_view rest = line.substr(at);
  auto begins = [&](std::string_view prefix) {
    return rest.size() >= prefix.size() && same_name(rest.substr(0, prefix.size()), prefix);
  };
  if (begins(".inc")) return Keyword::include;
  if (begins(".endl")) return Keyword::endl;
  if (begins(".lib")) return Keyword::lib;
  return Keyword::none;
}

// The words after a line's keyword, each bare or in single or double quotes,
// up to an end-of-line comment; nothing when a quote is left open.
std::optional<std::vector<std::string>> arguments_of(std::string_view line) {
  size_t at = line.find_first_not_of(" \t");
  while (at < line.size() && !is_blank(line[at])) ++at;

  std::vector<std::string> words;
  for (;;) {
    while (at < line.size() && is_blank(line[at])) ++at;
    if (at == line.size() || line[at] == ';' || line[at] == '$' || line.substr(at, 2) == "//")
      return words;
    if (line[at] == '"' || line[at] == '\'') {
      const size_t close = line.find(line[at], at + 1);
      if (close == std::string_view::npos) return std::nullopt;
      words.emplace_back(line.substr(at + 1, close - at - 1));
      at = close + 1;
    } else {
      size_t end = at;
      while (end < line.size() && !is_blank(line[end]) && line[end] != ';') ++end;
      words.emplace_back(line.substr(at, end - at));
      at = end;
    }
  }
}

std::string resolve(const std::string& folder, const std::string& name) {
  fs::path path(name);
  if (path.is_relative()) path = fs::path(folder) / path;
  return path.lexically_normal().string();
}

// The lines of a library section, [begin, end) of the text, and the line
// number of the first.
struct Section {
  size_t begin = std::string::npos;
  size_t end   = std::string::npos;
  long   line  = 0;
};

Section find_section(const std::string& path, const std::string& text,
                     const std::string& name) {
  Section section;
  long    number = 1;
  for (size_t start = 0; start < text.size(); ++number) {
    const size_t stop = std::min(text.find('\n', start), text.size());
    const std::string_view line(text.data() + start, stop - start);
    const size_t next = std::min(stop + 1, text.size());
    const Keyword keyword = keyword_of(line);

    if (section.begin == std::string::npos && keyword == Keyword::lib) {
      const auto words = arguments_of(line);
      if (words && words->size() == 1 && same_name(words->front(), name)) {
        section.begin = next;
        section.line  = number + 1;
      }
    } else if (section.begin != std::string::npos && keyword == Keyword::endl) {
      section.end = start;
      return section;
    }
    start = next;
  }
  if (section.begin == std::string::npos)
    throw std::runtime_error(path + ": no .lib section " + name);
  throw std::runtime_error(path + ": .lib section " + name + " has no .endl");
}

// One walk from a top file. Each file and section is read and hashed once,
// however many calls reach it.
class IncludeWalk {
 public:
  // from: where the call stands, for messages
  std::string reach(const std::string& path, const std::string& section, const std::string& from) {
    std::error_code error;
    const fs::path  real = fs::canonical(path, error);
    if (error) throw std::runtime_error(path + ": cannot be read" + from);
    const std::string name = real.string() + "\n" + section_key(section);
    if (auto known = digests_.find(name); known != digests_.end()) return known->second;
    if (std::find(open_.begin(), open_.end(), name) != open_.end())
      throw std::runtime_error(path + ": reaches itself" + from);

    open_.push_back(name);
    const std::string text = read_text(path, from);
    std::string       digest;
    if (section.empty()) {
      digest = body(path, fs::path(path).parent_path().string(), text, 0, text.size(), 1);
    } else {
      // ngspice takes a library's own calls against its real folder
      const Section lines = find_section(path, text, section);
      digest = body(path, real.parent_path().string(), text, lines.begin, lines.end, lines.line);
    }
    open_.pop_back();
    digests_.emplace(name, digest);
    return digest;
  }

 private:
  static std::string section_key(const std::string& section) {
    std::string key = section;
    for (auto& c : key) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return key;
  }

  // Plain text goes in as sized runs and each call as the digest of what it
  // reaches, so no run of text can pass for a call.
  std::string body(const std::string& path, const std::string& folder, const std::string& text,
                   size_t begin, size_t end, long number) {
    Sha256 digest;
    size_t plain = begin;
    auto   flush = [&](size_t upto) {
      digest.update("text " + std::to_string(upto - plain) + "\n");
      digest.update(text.data() + plain, upto - plain);
    };

    for (size_t start = begin; start < end; ++number) {
      const size_t stop = std::min(text.find('\n', start), end);
      const std::string_view line(text.data() + start, stop - start);
      const size_t next = std::min(stop + 1, end);
      const Keyword keyword = keyword_of(line);

      if (keyword == Keyword::include || keyword == Keyword::lib) {
        const std::string where = path + ":" + std::to_string(number);
        const auto        words = arguments_of(line);
        if (!words) throw std::runtime_error(where + ": the path's quote is not closed");
        if (keyword == Keyword::include && words->empty())
          throw std::runtime_error(where + ": .include names no file");

        if (keyword == Keyword::include || words->size() >= 2) {
          flush(start);
          const std::string target  = resolve(folder, words->at(0));
          const bool        include = keyword == Keyword::include;
          const std::string child =
              reach(target, include ? "" : words->at(1),
                    (include ? ", included from " : ", called from ") + where);
          digest.update((include ? "include " : "lib ") + child + "\n");
          plain = next;
        }
      }
      start = next;
    }
    flush(end);
    return digest.finish();
  }

  std::map<std::string, std::string> digests_;   // by real path and section
  std::vector<std::string>           open_;      // the calls being followed
};

}  // namespace

std::string sha256_with_includes(const std::string& path) {
  IncludeWalk walk;
  return walk.reach(path, "", "");
}

// ---------------------------------------------------------------------------
// keys
// ---------------------------------------------------------------------------

// what every key of one cache shares
struct ReferenceCache::Inputs {
  std::string header_sha256;
  std::string netlist_sha256;
  std::string deck_sha256;
  Sha256      prefix;
};

ReferenceCache::ReferenceCache(std::string folder, DeckSource source, size_t group,
                               std::string version)
    : folder_(std::move(folder)), source_(std::move(source)), group_(group),
      version_(std::move(version)) {
  if (source_.header.empty() || source_.netlist.empty())
    throw std::runtime_error("reference cache: the deck's header and netlist paths must be given");
  if (version_.empty()) throw std::runtime_error("reference cache: no ngspice version");
}

const ReferenceCache::Inputs& ReferenceCache::inputs() const {
  if (inputs_) return *inputs_;

  auto read = std::make_shared<Inputs>();
  read->header_sha256  = sha256_with_includes(source_.header);
  read->netlist_sha256 = sha256_with_includes(source_.netlist);
  read->deck_sha256    = sha256_hex(deck_with_tokens(source_));
  add_field(read->prefix, "header", read->header_sha256);
  add_field(read->prefix, "netlist", read->netlist_sha256);
  add_field(read->prefix, "deck", read->deck_sha256);
  add_field(read->prefix, "ngspice", version_);
  inputs_ = std::move(read);
  return *inputs_;
}

std::string ReferenceCache::key(const json& request) const {
  Sha256 digest = inputs().prefix;
  add_field(digest, "request", request.dump());
  return digest.finish();
}

std::string ReferenceCache::entry_path(const std::string& key) const {
  return folder_ + "/" + key + ".json";
}

// ---------------------------------------------------------------------------
// entries
// ---------------------------------------------------------------------------

std::optional<json> ReferenceCache::load(const std::string& key, const json& request) const {
  std::string path = entry_path(key);
  if (!fs::exists(path)) return std::nullopt;

  json entry;
  try {
    entry = json::parse(read_text(path));
  } catch (const json::exception& error) {
    throw std::runtime_error(path + ": garbled reference cache entry: " + error.what());
  }
  if (!entry.is_object() || !entry.contains("reply"))
    throw std::runtime_error(path + ": reference cache entry has no reply");
  json inputs = entry.value("inputs", json());
  if (!inputs.is_object() || !inputs.contains("request") ||
      inputs["request"].dump() != request.dump())
    throw std::runtime_error(path + ": reference cache entry holds another request");
  return entry["reply"];
}

void ReferenceCache::store(const std::string& key, const json& request, const json& reply) const {
  const Inputs& shared = inputs();
  json entry = {{"inputs", {{"request", request},
                            {"ngspice_version", version_},
                            {"header_sha256", shared.header_sha256},
                            {"netlist_sha256", shared.netlist_sha256},
                            {"deck_sha256", shared.deck_sha256}}},
                {"reply", reply}};
  write_text(entry_path(key), entry.dump(1) + "\n");
}

std::optional<json> ReferenceCache::find(const json& request) const {
  return load(key(request), request);
}

// ---------------------------------------------------------------------------
// batches
// ---------------------------------------------------------------------------

std::vector<json> ReferenceCache::run(const Runner& run,
                                      const std::vector<std::pair<size_t, json>>& requests) {
  std::vector<json>                    replies(requests.size());
  std::vector<std::string>             keys(requests.size());
  std::vector<std::pair<size_t, json>> batch;
  std::vector<size_t>                  sent;

  // hits from the store
  for (size_t k = 0; k < requests.size(); ++k) {
    const auto& [group, request] = requests[k];
    if (group == group_) {
      keys[k] = key(request);
      if (auto reply = load(keys[k], request)) {
        replies[k] = std::move(*reply);
        ++hits_;
        continue;
      }
      ++misses_;
    }
    batch.push_back(requests[k]);
    sent.push_back(k);
  }
  if (batch.empty()) return replies;

  // misses and other groups in one batch
  std::vector<json> answers = run(batch);
  if (answers.size() != batch.size())
    throw std::runtime_error("reference cache: " + std::to_string(answers.size()) +
                             " replies to " + std::to_string(batch.size()) + " requests");
  for (size_t j = 0; j < batch.size(); ++j) {
    size_t k = sent[j];
    if (requests[k].first == group_ && !is_error(answers[j]))
      store(keys[k], requests[k].second, answers[j]);
    replies[k] = std::move(answers[j]);
  }
  return replies;
}

std::string ReferenceCache::summary() const {
  return std::to_string(hits_) + (hits_ == 1 ? " hit, " : " hits, ") + std::to_string(misses_) +
         (misses_ == 1 ? " miss" : " misses") + " (" + folder_ + ")";
}

}  // namespace gadrive::spice
